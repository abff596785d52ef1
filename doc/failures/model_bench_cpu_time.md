# Model bench: CPU time over its budget

## 1. Failure

The model bench took 362 to 460 s of CPU a corner in the clean-clone CI run of commit 0ab45cb (8 cores, one job more than cores), against its budget of 250 s a corner. The loop bench calls the bench's characterisation inside every corner run, so the characterisation's cost is paid twice a corner.

## 2. Cause

A script ran the bench's own functions at tt on the run folder's header and netlist with signoff's ngspice start-up file (commit f618f94, detector extracted) and timed every step by its own and its children's CPU. The 393 s split as follows.

| Step | CPU | Work |
|---|---|---|
| Detector fixture, 40 MHz | 99.3 s | 13 comparisons, 8987 time points |
| Detector fixture, 80 MHz | 64.7 s | 13 comparisons, 7276 time points |
| Ring tables and vctl step | 95.2 s | 121 transients, 1174 ns of grid runs and 100 ns of step |
| Noise budget (tt only) | 63.9 s | its decks alone: ISF transients 43.9 s, free run 3.8 s, .noise 3.9 s |
| Real-number model in Icarus | 31.4 s | 55 runs: 43 band searches, 4 step runs, 8 ramps |
| Detector timing | 20.3 s | 4535 time points |
| Pump, capacitance, preset, bias | 18.5 s | 44 and 5 operating points, 1 µs transient |

The characterisation alone took 297.9 s. The fixture's comparisons are most of it. ngspice's own accounting of the 80 MHz fixture deck shows 7275 accepted and 2247 rejected time points, 34642 Newton iterations and 54 s of its 75 s in the device load of about 770 transistors, so the time goes to the edges of every comparison and not to idle stretches. Of the ring's 120 grid runs, 40 at ss and at ff repeat the corner's own temperature as a drift temperature, and every run went on one period past the crossings it counts.

## 3. Fix

The changes kept are those that leave the figures where they were:

- A drift temperature equal to the corner's (125 °C at ss, −40 °C at ff) is not run again, and its table is the corner's own. The two runs differ only in their upper bound and so in their time step, which the ring bench found to move the frequency by at most 0.013%.
- Every ring run stops once its last counted crossing can have come at the run's lower bound (2.6 periods after the start rather than 3). The time step follows the upper bound alone, so the frequencies are the same to every printed digit. A drift run's lower bound is taken from the drift of the band before at the same temperature and point, so that it does not run long.
- Both references go through one fixture process, which expands the fixture once.
- The detector timing deck runs with a largest step of 100 ps in place of 20 ps. The edges set shorter steps themselves, and D, t_rst and the blind zone moved by at most 0.25 ps.
- The loop capacitance is taken at the two ends and the middle of the window, where it was taken at all five points. It varies by 0.1 to 0.15% over the window, and the mean moved by 0.013, 0.014 and 0.021% at tt, ss and ff.
- The bench prints characterisation_cpu_s, the characterisation's own CPU, which the loop bench prints as well.

Tried and withdrawn:

- ngspice's device bypass (`option bypass=1`) cut the 80 MHz fixture deck from 77 s to 48 s but moved the net charge of the near comparisons by up to 0.3 fC, the detector's lock point by 3 ps and offset_ps from 3.06 to 2.11 ps.
- A shorter vctl step run does not read the same pole. Cut at 50 ns after the step instead of 90 ns, the fit gave 5.00 ns against 5.38 ns, because the response has a slow tail.
- A shorter start (SETTLE of 1 ns) reads the ring 0.3% faster than 1.5 ns does, because the ring's frequency is still settling after its start from the bubble.
- A DC sweep of vctl for the pump tables in place of the operating points was not faster.

## 4. Runs

Every run is `signoff sim signoff/presample_clock.toml model --corner C -j 1`, detector extracted, with the other blocks as their schematics, on the design machine shared with other workers. The before runs are of commit f618f94 and the after runs of commit c4f4fa0. The load changed through the afternoon, so the same decks ran up to 35% slower in the later runs (the noise budget's decks, which the change leaves alone, took 52.5 s at 16:53 and 63.9 to 70.3 s after 18:00). The tt run was therefore repeated before the change at 18:27, next to the after runs.

| Corner | Started | cpu_s | Characterisation |
|---|---|---|---|
| tt_027C_1v80, before | 16:53 | 372.8 s | 288 s |
| tt_027C_1v80, before | 18:27 | 495.0 s | 384 s |
| tt_027C_1v80, after | 18:09 | 431.2 s | 315.5 s |
| ss_125C_1v71, before | 17:49 | 460.5 s | 419 s |
| ss_125C_1v71, after | 18:17 | 274.6 s | 235.9 s |
| ff_n40C_1v89, before | 17:57 | 563.7 s | 519 s |
| ff_n40C_1v89, after | 18:21 | 363.5 s | 322.9 s |

The characterisation's CPU before is the wall time from the run folder's header to the parameter file, which equals the printed characterisation_cpu_s within 1 s in the after runs.

The work that the change removes does not depend on the load. The ring's grid runs went from 1174 to 1001 ns of simulated time at tt, from 1447 to 867 ns at ss and from 923 to 532 ns at ff (120 runs to 80 at ss and ff, none run twice at any corner), the detector timing deck from 4535 to 3209 time points at tt and the capacitance from 5 to 3 operating points of the whole MDLL. The fixture's 16263 time points at tt are unchanged.

Every printed figure held its value within the tolerances below. The runs' messages (misses, losses, the bandwidth not read at ss) are the same, but for the share of the step in the step cycle at ss, which went from −0.91 to −0.93.

| Figure | Tolerance | tt | ss | ff |
|---|---|---|---|---|
| Characterised parameters | 1% | unchanged | blind_zone_ps 1743 to 1745 | unchanged |
| ref_per_bw_320 | 0.3 | 21.87 to 21.85 | 20.68, unchanged | 17.33 to 17.42 |
| ref_per_bw_640 | 0.3 | 9.739 to 9.751 | not read | 13.0 to 12.94 |
| cold_start_us | 0.1 µs | 14.72, unchanged | 14.8, unchanged | 14.75, unchanged |
| band_search_misses | unchanged | 0 | 2 | 5 |
| drift_losses | unchanged | 0 | 2 | 3 |
| rj_ps and its parts | 0.05 ps | 2.367, unchanged | not run | not run |

## 5. Open

The budget of 250 s a corner is met at ss and not at tt or ff in these runs. At the load of the first run, the fixture's 26 comparisons hold about 160 s, the ring's 120 runs 85 s, the noise budget 60 s at tt and the model runs 30 s. None of the cuts above reaches the fixture, whose stimulus, netlist and time step are the detector bench's. The vctl step run and the ring's start keep their length, because a shorter form moved the figure. The ISF's quiet run cannot give way to a period read once, because the quiet ring's crossings stray from a straight line by up to 10 ps over the run. The model runs were not shortened.

## 6. Truncation error factor in the fixture

The fixture's two runs were tried with ngspice's truncation error factor (trtol) at 14 in place of 7, as the loop's closed run now has it. `signoff sim signoff/presample_clock.toml model -j 3` with that one change, on the code of commit 09d9644, took 293 and 191 s at tt and ss against 374 and 259 s in the CI run of commit 6a7250a. β at 320 MHz moved from 0.892 to 0.900 at tt, and the 320 MHz bandwidth with it from Tref/21.4 to Tref/24.3 at tt and from Tref/20.1 to Tref/21.3 at ss, so the fixture keeps 7 (datasheet section 7.2).

## 7. Cuts tried after the two-core run

Run ci2 took 736, 556 and 701 s of CPU at tt, ss and ff against 250 s a corner, and the planted loop capacitor fault reruns the bench at all three corners. The split below is the wall time between the files of a run of commit 7452729 at tt, which printed every figure of run ci2 to the last digit and wrote the same parameter file. Every step runs one ngspice or vvp process on one thread, so the wall time is close to the CPU time.

| Step | Time at tt |
|---|---|
| Ring tables and vctl step | 108 s |
| Pump, loop capacitance, bias, detector timing, preset | 49 s |
| Detector fixture at 320 and 640 MHz | 388 s |
| Model runs in Icarus | 62 s |
| Noise budget | 88 s |

The fixture's time goes into the edges of its comparisons, about 720 time points each, with two or three points in each idle nanosecond, and every comparison feeds a table or a figure. Its cost therefore follows the number of comparisons and runs, and no cut that keeps both can reach the budget.

### Bisection merged with the fine run

A reference's second fixture run holds the first bisection's three skews and the fine skews around the lock, which both follow from the first run, so the first bisection has no run of its own. Two orders were run with `signoff sim signoff/presample_clock.toml model --corner C`, against commit 7452729 at tt and ff and run ci2 at ss.

- Bisection skews first, in place of the dropped centre lead-in, with each run ending at its last charge window (commit 7f53007). The fixture wrote 5.9, 6.2 and 5.9% fewer time points at tt, ss and ff. At tt and ss the lock points moved by at most 0.4 ps, the bandwidths by at most 1.2% and the pump table's net time by at most 1.2 ps. At ff the net time of the first two fine comparisons moved by up to 3.5 ps, and ref_per_bw_320 went from 27.88 to 29.22 and ref_per_bw_640 from 30.5 to 31.63.
- Centre and fine skews first, bisection skews last (commit 0df3e26). The fixture wrote 3.0 and 3.1% fewer time points at tt and ff. At tt every printed figure held but for the skip figures (thresholds and brackets within 0.1 ps, skip_shift within 0.17 ps), and the parameter file's injected edge and net pump time moved by up to 3.0 and 4.5 ps at the bisection's skews. At ff skip_shift_320_ps went from 0.191 to 1.01 and beta_640_early_2p0td from 0.636 to 0.536, because a comparison within a few picoseconds of the skip threshold now followed a fine comparison. ss was not run.

A comparison near the skip threshold and one near the lock each change the comparison that comes next, so neither order holds every figure at ff, and both were withdrawn (commit df3fa50). The bench's CPU moved with the machine's load more than with either change. At tt the run before took 695.3 s and the two orders 723.5 and 736.7 s, at ss 556 s before and 537.8 s with the first order, and at ff 736.1 s before against 698.9 and 664.7 s.

### Ring runs

Two ways to end the ring's grid runs sooner were replayed on the ring deck of run ci2 at tt, with signoff's ngspice start-up file and one thread.

- Lower bounds from the bands before (the rise of the band before from point to point, the ratio of the two bands before, the band before's drift), with the upper bounds and so the time steps unchanged. The deck wrote 59,488 time points against 62,102 (4.2% fewer) and took 108.6 s of CPU, about what the unchanged deck took in the run before. Runs whose own lines were unchanged moved as well, among them the vctl step, so a run's stop time reaches the runs after it. The frequencies moved by up to 0.016% and the bias pole from 8.844 to 8.859 ns.
- Runs paused every five time points (`stop after` and `resume`) and ended once their five crossings were in. The deck took 113.5 s of CPU, and the frequencies moved by up to 0.028%, because a resumed run does not follow the time steps of an unbroken one.

An end at each run's last crossing would remove 19% of the grid's simulated time at tt, about 17 s. Neither trial was kept.

### Open

The bench keeps about 700 s at tt on this machine, most of it in the fixture's comparisons, so the budget of 250 s is not met. The fixture's numerics were tried before (sections 3 and 6) and moved the figures. The loop capacitance at its middle point alone would save about 10 s a corner and move c_loop_pf by 0.05 to 0.065% at the three corners of run ci2, and it was not run. The noise budget, whose ISF runs take 66 s of its 88 s at tt, was not changed.
