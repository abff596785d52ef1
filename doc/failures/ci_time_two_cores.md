# Sign-off run: over the CI time limit on two cores

## 1. Failure

The whole sign-off run took about 68 minutes on the 8 cores of the design machine, and CI, which has 2 cores, stopped it at its limit of 7200 s before it ended.

## 2. Cause

Three habits of the benches multiplied the CPU time.

- Every control-voltage or band point was set by `alterparam` and `reset`, which expands the whole netlist again, 1.2 to 1.5 s a point with the kit's models under signoff's ngspice settings. The ring bench paid it 72 times a corner and the duty bench about 12 times a sample, and both ran longer transients than their figures need.
- The detector bench ran the whole MDLL with a free-running ring for ten reference cycles at a 5 ps step, once a plateau set and a reference frequency, in every one of its 30 mismatch samples. One sample at tt had not finished after 9 minutes.
- Band search and control-voltage search ran the whole MDLL, 485 transistors, where only the ring and the input gates of its next stages set the frequency.

## 3. Fix

- Band, control voltage and trim change by `alter` on plain sources, which costs no new netlist.
- The detector bench drives the ring opened after stage 3 (`ring_open`) with single ring edges placed against the reference, so it simulates only the few edges that each comparison needs. A sample takes about 100 s. The fixture is described in the datasheet's verification section.
- Band and voltage search for the detector and loop benches run on the ring with the input gates of the detector and divider and the real clock buffer (`ring_free` in scripts/mdllbench.py). It agrees with the whole MDLL within 0.3% at tt and runs seven times faster. The ring bench keeps the real detector and divider as its load, because its figures are rows.
- ngspice uses KLU, about 20% faster on the MDLL than its default solver, with the same edge times within 0.05 ps on the detector fixture.

## 4. Runs

Times are CPU seconds at tt, 27 C, 1.8 V on the design machine, schematic, which was shared with other runs, so the same run varied by up to 50% over the day: the ring with its next stages' input gates 1.7 s a point against 10 s for the whole MDLL; the detector bench 90 to 130 s a sample, where the old form had not finished one sample in 9 minutes; the ring bench 450 to 500 s a corner against 630 to 840 s; the duty bench 39 to 46 s a sample against 125 to 134 s.

`.ci/run` on a clean clone limited to two cores of the design machine (commit e533793) then took 5417 s. That is under CI's 7200 s but over the plan's 60 minutes and the 30 minute aim, so the item stays open as ci_time in signoff/pending. The three 104-cycle loop runs and the detector bench's 30 samples take most of what is left.

In that run the loop's 104 reference cycles at tt took 115 s of ngspice analysis time for the first 10 cycles and 1868 s in all (ngspice `rusage`), with the three loop runs sharing the two cores. With a core to itself on the design machine, a loop took 1252 s at ss and 1473 s at ff. Two of the three loop runs passed the 30 minutes at which the specification's two-run form would replace the whole transistor run, and that form needs the model, so the case is listed with the CI time.

## 5. With the detector drawn

The drawn detector's wiring and the 30 mismatch samples of the detector and clock_out benches brought the benches of one run to 19,888 s of CPU (run of commit 0ab45cb on 8 cores), and a two-core run of commit ba065f6 was stopped unfinished after 119 minutes.

Where the CPU went, read from each bench's own accounting at tt:

- The loop's time goes into the steps that the edges of the ring, divider and detector force. A maximum step of 1/100 of the output period wrote a third fewer points than 1/200 but saved 5% of the analysis time. The loop also runs the model's whole characterisation, 265 to 309 s a corner.
- 95 of the pump's 171 transistors were static trim units, and removing them from a copy of the loop deck cut its first 10 cycles from 74 to 59 s.
- The ring and clock_out benches simulated the whole divider or the whole extracted detector, where only their input gates load the ring.
- The pump bench ran one operating point for every code and band, a few seconds each.
- The logic bench stopped after 31 of its 32 cases, which hid its real length.

The fixes are in the notes of each bench (ring, clock_out, detector, model, pump and the rest) and in the trim DAC's geometry note. The loop keeps 104 cycles, because ff's trajectory needs them (section 7), and runs at 1/100 of the output period.

The clean-clone runs of commit 6a7250a, both with an empty HOME and started together on the design machine, gave:

| Run | Wall time | Bench CPU | Exit |
|---|---|---|---|
| taskset -c 2-7 (six cores) | 2310 s | 12,200 s | 0, SIGNOFF OPEN |
| taskset -c 0,1 (two cores) | 7107 s | 13,958 s | 0, SIGNOFF OPEN |

The two-core run shared the machine with the six-core run for its first 38 minutes, and its loops took 1460 to 1936 s of CPU each against 1295 to 1817 s in the six-core run. At 118 minutes it is inside CI's 120 by less than two minutes and over the 75 minutes the plan holds CI to on two cores, so ci_time stays open. The loop, detector, clock_out and model benches are over their budgets (bench_cpu in signoff/pending), and the loop's closed run and the detector's comparisons, whose time goes into the steps the edges force, are where the rest of the time must come from.

## 6. Truncation error factor in the loop

A third attempt went after the loop's closed run, whose steps the edges set. The closed run now sets ngspice's truncation error factor (trtol) to 14 in place of 7. At the three corners no loop figure moved by more than 0.8 ps, 0.3 dB or 0.3 point, and the run wrote 14 to 27% fewer time points, close to the 83,200 that the maximum step alone sets (section 7). The detector's comparisons and the model's injection fixture were tried the same way and kept at 7, because the guard margin, the injection share and the 320 MHz bandwidth moved by more than the figures' own spread (datasheet section 7.2). CI also runs one sign-off job a core in place of one more, since the loops now start first.

The clean-clone runs of commit ae95f47, with an empty HOME, gave:

| Run | Wall time | Bench CPU | Loop, a corner | Detector, 30 samples | Exit |
|---|---|---|---|---|---|
| taskset -c 0,1 (two cores) | 4962 s | 9,521 s | 795 to 1286 s | 4,284 s | 0, SIGNOFF OPEN |
| taskset -c 2-7 (six cores) | 2398 s | 9,868 s | 891 to 1200 s | 4,124 s | 0, SIGNOFF OPEN |

The two runs started together, and a flow run of the logic shared cores 2 to 7 with the six-core run for most of its time. Every figure of the two runs is the same, and equal to the run of commit 6a7250a but for the loop's (section 7). The two-core run took 83 minutes against 118, inside CI's 120 and over the 75 minutes that CI on two cores must stay under, so ci_time stays open.

After three attempts the detector bench is the largest cost, 4,284 of 9,521 s, with the loop's three runs next at 3,042 s. A run on two cores takes about half the benches' CPU plus 3 minutes, so 75 minutes need the bench CPU under about 8,600 s with the logic's flow and the planted faults added, and 60 minutes under about 6,800 s. The detector's comparisons, which hold their time points at 7 for the guard's figures, and the loop's characterisation for the model, 193 to 326 s a corner, are where the rest must come from. The detector's comparisons can go to 14 only once the guard margin and the injection share hold there within their spread, which the guard's open work (guard_window) would have to show with the same comparison.

Commit 42a9680 then added the logic's flow (about 170 s of CPU) and a planted pump fault (about 45 s). Its clean-clone runs, with an empty HOME, gave:

| Run | Wall time | Bench CPU | Loop, a corner | Detector, 30 samples | Exit |
|---|---|---|---|---|---|
| taskset -c 0,1 (two cores) | 4458 s | 8,622 s | 679 to 1089 s | 3,519 s | 0, SIGNOFF OPEN |
| taskset -c 2-7 (six cores) | 1751 s | 8,611 s | 785 to 1033 s | 3,555 s | 0, SIGNOFF OPEN |

The six-core run overlapped the two-core run's first 10 minutes, and nothing else shared the machine but a 320 MHz loop run on one core for 26 minutes. The two-core run took 74.3 minutes, under the 75 by 0.7 minutes. The same benches took 9,521 s of CPU at ae95f47 on a busier machine, so the margin is within the spread that load gives, and ci_time stays open with both figures, as does the aim of 60 minutes.

In the six-core run the benches took the CPU times below, 8,611 s in all against 12,200 s for commit 6a7250a and the 6,450 s of the benches' budgets.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, a corner (characterisation for the model included) | 926 s (232 s) | 785 s (181 s) | 1033 s (226 s) |
| detector, a sample | 105 to 120 s | 77 to 113 s | 127 to 159 s |
| clock_out, a sample | 19.7 to 27.2 s | 19.7 to 24.9 s | 27.9 to 31.5 s |
| ring, a corner | 84 s | 71 s | 99 s |
| model, a corner | 324 s | 216 s | 252 s |
| pump, a corner | 16 s | 16 s | 17 s |
| pfd, a corner | 70 s | 70 s | 67 s |
| detector_range | | 55 s | |
| logic | 44 s | | |
| logic_flow | 175 s | | |

## 7. Loop numerics and length with the level guard

The loop's maximum step, truncation error factor and length were chosen on the runs below, all with the level guard. They stood in the datasheet's bench notes until the injection window replaced the guard. The bench now runs two steps (failure note on the late step's model agreement, section 4) over 125 cycles (section 9).

The transistor loop uses trap with a maximum step of 1/100 of the output period (15.6 ps at 640 MHz). The table below compares the two maximum steps at tt on the same netlists (`signoff sim signoff/presample_clock.toml loop --corner tt_027C_1v80`, detector extracted, 3.2 pF loop capacitor, commit f618f94 with the step changed, both runs started together on the shared design machine). The smaller step changes no figure by more than 1 ps, 1 dB or 1 point, and was kept until now only because it cost little more.

| Maximum step | Lock error | Spur | Power | Step agreement | Time points | ngspice analysis |
|---|---|---|---|---|---|---|
| 1/200 of the output period | 9.53 ps | −45.92 dBc | 3.690 mW | 5.50% | 172,308 | 1356 s |
| 1/100 of the output period | 9.62 ps | −45.74 dBc | 3.692 mW | 5.46% | 117,601 | 1288 s |

A third fewer time points saved only 5% of the analysis time, because most of it goes to the steps that the ring's, divider's and detector's edges force whatever the maximum step.

Those edge steps are set by the truncation error check, and the closed run sets its factor (trtol) to 14 in place of ngspice's 7, which lets each step near an edge be about 1.4 times longer. The table below compares the two at the three corners. The runs at 7 are the loop benches of the clean-clone CI run of commit 6a7250a on six cores, and the runs at 14 are `signoff sim signoff/presample_clock.toml loop -j 3` on the code of commit ae95f47, with other jobs on the machine. Both are on the same netlists (detector extracted), and the characterisation runs for the model keep ngspice's factor in both. CPU is the bench's cpu_s, characterisation included.

| Corner, factor | Lock error | Spur | Step agreement | Time points | CPU |
|---|---|---|---|---|---|
| tt, 7 | 9.80 ps | −45.74 dBc | 5.38% | 117,676 | 1617 s |
| tt, 14 | 10.11 ps | −46.01 dBc | 5.36% | 90,339 | 867 s |
| ss, 7 | 26.26 ps | −33.95 dBc | 9.01% | 100,243 | 1295 s |
| ss, 14 | 26.51 ps | −34.00 dBc | 8.88% | 86,589 | 725 s |
| ff, 7 | 25.29 ps | −43.51 dBc | 10.99% | 137,176 | 1817 s |
| ff, 14 | 26.06 ps | −43.21 dBc | 11.27% | 99,846 | 1007 s |

No figure moved by more than 0.8 ps, 0.3 dB or 0.3 point, and power by under 0.004 mW. At 14 the run writes within 9% of the 83,200 points that the maximum step alone sets, so the edges no longer set most of its time. The first comparison after the hand-over moved by up to 5 ps of its −333 to −381 ps, and the ff trajectory shows about ±1 ps from cycle to cycle where the run at 7 showed ±0.5 ps. The factor stays at 7 in every other bench, because the detector's and the model's figures moved further (datasheet section 7.2).

The run's length comes from the trajectories of the same three runs at 1/100 (step at cycle 56, loop_cycles.csv of each run). The table below gives, for each corner, the first cycle from which the error stays within 1 ps of its level before the step (mean of cycles 48 to 55), and the number of cycles after the step from which it stays within 1 ps of its level at the end of the run (mean of cycles 96 to 103).

| Corner | Settled before the step, from cycle | Settled after the step, cycles | Spread over the last 16 cycles |
|---|---|---|---|
| tt | 33 | 30 | 0.8 ps |
| ss | 43 | not within 1 ps by cycle 103 (within 2 ps after 38) | 8.5 ps |
| ff | 44 | 36 | 2.4 ps |

ff sets the length. Eight settled cycles ahead of the step need the step at cycle 52, and the lock figures then start 36 cycles after it, at cycle 88, so the run stays 104 cycles long with the step moved from cycle 56 to 52. At ss the loop still rings after the step, with a period of about 16 cycles and ±4 ps around its level in the last 16 cycles, so the ss lock error (29.8 ps in the run at 1/100 with the step at 56) holds up to 4 ps of the step's tail. Its injection share at 640 MHz is 0.22, and a weak injection takes the loop's damping (injection row in signoff/pending). A run long enough to settle ss within 1 ps was not made.

## 8. With the injection window


`.ci/run` on a clean clone of commit 07be492 with an empty HOME under `taskset -c 0,1` (run ci2) exited 0 after 8393 s. CI has 120 minutes, and the plan holds it under 75 on two cores (architecture, section 5). The last two-core run before the injection window, of commit 42a9680, took 4458 s.

| Part of run ci2 | Wall time |
|---|---|
| tests, layout, the drawn detector's configuration | about 260 s |
| spec check of the main configuration | 6126 s |
| faults check of the main configuration | 2005 s |

### Cause

The benches' own CPU added up to about 12,400 s against the plan's 6,450 s, and the faults check reruns the pump and model benches at every corner.

| Bench | Budget | Run ci2 | Run of 42a9680 |
|---|---|---|---|
| loop, three corners | 2100 s | 4339 s | 2635 s |
| detector, 30 samples | 1800 s | 4179 s | 3519 s |
| model, three corners | 750 s | 1993 s | 839 s |
| clock_out, 30 samples | 750 s | 786 s | about 850 s |
| ring, three corners | 450 s | 346 s | 247 s |
| the rest | 600 s | 719 s | 525 s |

The loop grew with the late step and the model's characterisation at its own band and vctl (263 to 383 s a corner), the model bench with its characterisation at both 320 and 640 MHz (502 to 629 s a corner), and the detector bench with the search on the fixture's own draw order. The planted model fault reruns the whole model bench at three corners, which is most of the faults check's 2005 s.

### Fix

Not yet made. The model and loop benches come first, because the model's cost counts twice through its fault, and the detector bench after them (its own note, "Detector bench: CPU time of trial lock searches"). No row, corner, sample count or check is cut to make the time. ci_time, bench_cpu and detector_cpu stay in the open items with these figures.

### Trials after run ci2

Two trials were run on branches and not merged, one bench at a time on a shared machine, whose load moved the CPU of identical runs by up to 25%.

- The model bench's characterisation at tt (commit da154ba) spent 192.9 and 152.1 s on the detector fixture at 320 and 640 MHz, about 111 s on the ring tables, about 65 s on the Icarus model runs and 93.4 s on the noise budget. Putting the first bisection's three skews at the head of the fine run around the lock, and ending each fixture run at its last charge window, removed one fixture run a reference and 5.9% of the fixture's time points at tt (6.2% at ss). Lock points moved by at most 0.4 ps, bandwidth_320 by 0.6 and 1.2%, bandwidth_640 by 0.3 and 0.2%, and the band search, ramps and cold start not at all (tt and ss, branch i22-cpu-model). About 20 s a corner is too little for the 250 s budget. At ff the same change moved ref_per_bw_320 from 27.88 to 29.22 and ref_per_bw_640 from 30.5 to 31.63, so it was withdrawn ("Model bench: CPU time over its budget", section 7).
- The loop's closed run at tt wrote 121,458 time points over 137 cycles, about 111 an output cycle against the 100 that the maximum step of 1/100 of the period sets, so ngspice's options can remove at most about a tenth of them. The settling measured from the three corners' 80 MHz runs was 27 to 29 cycles after the first comparison, 26 to 36 after the early step and 25 to 27 after the late step. A 120-cycle run with the steps at cycles 41 and 77 kept every figure at tt, but at ff the transistors skipped two cycles after the early step instead of three and the agreement moved from 9.5 to 11.5%, so it was withdrawn (branch i22-cpu-loop, commit 01680d5). Device bypass changed the ring's start, and the default chgtol was not run through a whole bench.

Neither trial reaches the budgets. The next steps are the ring tables and the noise budget in the model bench, the loop's characterisation, which repeats the model bench's fixture at 640 MHz, and the detector bench's comparisons.

## 9. Run length of the loop after run ci2

The loop's closed run takes its lock figures (lock error, spur, power, locked vctl and the window's select timing) over its last 16 cycles, and the late step's response over the 32 cycles after the step at cycle 82. With the injection window the error settles 25 to 27 cycles after the late step at the three corners (section 8), so the lock cycles can start at cycle 109 and the run can end after 125 cycles in place of 137. The steps stay at cycles 46 and 82, because the early step at cycle 41 changed ff's skipped cycles (section 8). The 40 MHz loop keeps 137 cycles, since its settling was not measured on a shorter run.

### Truncated waveforms

The closed runs of run ci2 (commit 07be492, schematic with the detector extracted) were cut at the stop time that a shorter run sets, 0.3 reference periods after its last cycle, and the bench's own figure code was run on the cut waveforms for every length from 115 to 136 cycles. A shorter run is the same run up to its stop. The tt and ff runs below have 110,824 and 122,372 time points, and every one of them but the stop itself is at the same time as in run ci2.

The late step's response does not fit in fewer than 115 cycles. The first error, the edge counts, the early and late step errors, the early step's settled error, the late step's response and its peak and the skipped cycles (46 to 48) do not depend on the length. The step agreement does not either, because the model's run ends with the late step's response. The table below gives the figures of the last 16 cycles at 137 and at 125 cycles.

| Figure | tt, 137 | tt, 125 | ss, 137 | ss, 125 | ff, 137 | ff, 125 |
|---|---|---|---|---|---|---|
| Lock error | 3.57 ps | 3.87 ps | 6.18 ps | 6.21 ps | 3.00 ps | 2.14 ps |
| Spur | −52.11 dBc | −51.96 dBc | −41.73 dBc | −41.63 dBc | −48.74 dBc | −48.75 dBc |
| Power | 3.950 mW | 3.949 mW | 3.441 mW | 3.440 mW | 4.595 mW | 4.596 mW |
| Locked vctl | 1.1427 V | 1.1428 V | 0.9411 V | 0.9414 V | 1.2299 V | 1.2299 V |
| Select | 181.14 ps | 181.14 ps | 248.11 ps | 248.11 ps | 126.33 ps | 125.39 ps |
| Select lead | 119.94 ps | 119.84 ps | 48.68 ps | 48.49 ps | 179.64 ps | 179.08 ps |
| Clear margin | 177.55 ps | 177.50 ps | 131.41 ps | 131.38 ps | 244.24 ps | 244.24 ps |

The largest moves are ff's lock error, 0.86 ps, and its select time, 0.94 ps, inside the ±1 ps that ff's trajectory shows from cycle to cycle at a truncation error factor of 14 (section 7). Shorter runs were not taken. At 121 cycles ss's select lead moved by 1.6 ps, at 118 cycles tt's spur moved by 1.2 dB, and from 117 to 124 cycles ff's lock error moved by 0.97 ps.

### Runs

The ff run and the tt run are `signoff sim signoff/presample_clock.toml loop` on branch i22-cut-loop (commit 6442ea1), one bench at a time on the shared design machine. Every figure of the two runs equals run ci2's for the band, trim, characterisation, steps and agreement, and the cut waveform's for the last 16 cycles. The table below compares their CPU with run ci2's.

| Corner, cycles | Time points | Closed run CPU | Bench CPU |
|---|---|---|---|
| tt, 137 (run ci2) | 121,457 | 987 s | 1372 s |
| tt, 125 | 110,824 | 995 s | 1469 s |
| ss, 137 (run ci2) | 115,738 | 818 s | 1148 s |
| ss, 125 (cut waveform) | 105,649 | | |
| ff, 137 (run ci2) | 134,129 | 1333 s | 1819 s |
| ff, 125 | 122,372 | 1130 s | 1536 s |

The shorter run writes 8.7 to 8.8% fewer time points at every corner, which at run ci2's rate is 70 to 120 s of the closed run's CPU a corner, or about 6% of the bench. The measured CPU followed the machine's load more than the length. tt's closed run took 995 s against 987 s, with its first 10 cycles at 94 s against 86 s, and its characterisation, unchanged and with the same figures, at 398 s against 312 s. ff's closed run took 1130 s against 1333 s, with its first 10 cycles at 82 s against 114 s. The cut is short of the quarter that the loop must lose, so bench_cpu stays open.

### Trim code from the model's fixture runs

The trim search and the model's injection tables both run the detector fixture at the loop's band and vctl in one session. The trim search was computed offline from the model's first and lock runs of run ci2 in place of its own two runs, with the same fit over the skews within 40 ps. The trim codes came out at −11, −11 and −12 against −12, −12 and −10 at tt, ss and ff, and the balance point moved by 1.0, 1.1 and 2.6 ps, because the two sets of skews bracket early's flip at different places (7 ps apart in the trim search, 4 ps in the model's lock run). ff's code moves by two, so the trim search keeps its own runs (48 to 88 s a corner in run ci2).

## 10. Run ci3, with the 125-cycle loop

`.ci/run` on a clean clone of commit 0a34f56 with an empty HOME under `taskset -c 0,1` (run ci3) exited 0 after 8262 s (138 minutes), with SIGNOFF PASS for the drawn detector and SIGNOFF OPEN for the main configuration. Every printed figure equals run ci2's, but for the 80 MHz loop's last 16 cycles, which equal the cut waveforms of section 9. The other six cores carried two helpers' runs and two single bench runs for its first 80 minutes, pinned off cores 0 and 1, and the CPU of identical jobs differs between runs ci2 and ci3 by up to 30% either way (detector tt sample 5 took 144.6 s in run ci2 and 101.8 s in run ci3).

| Part of run ci3 | Wall time |
|---|---|
| tests, layout, the drawn detector's configuration | 223 s |
| spec check of the main configuration | 6052 s |
| faults check of the main configuration | 1987 s |

The table below gives the benches' own CPU (cpu_s) in run ci3 against their budgets.

| Bench | Budget | Run ci3 |
|---|---|---|
| loop, three corners | 2100 s | 4117 s (closed runs 957, 846 and 1130 s) |
| detector, 30 samples | 1800 s | 4426 s (86 to 223 s a sample) |
| model, three corners | 750 s | 1797 s (692, 505 and 600 s) |
| clock_out, 30 samples | 750 s | 905 s |
| ring, three corners | 450 s | 321 s |
| the rest (pump, pfd, detector_range, logic, logic_flow) | 600 s | 616 s |

### The faults check runs on one core

The faults check runs each fault as its own sign-off run (`signoff run signoff/presample_clock.toml --only =spec ... -j 1`). The model fault's three model benches took 667, 494 and 767 s of CPU and 1930 s of wall time between them, so they had one core's worth of the two. The pump and logic faults ran ahead of them and beside them for their first 40 s. The model bench's CPU therefore counts whole in the faults check and half in the spec check, and a second of the model bench costs about three times as much wall time as a second of any other bench.

### What has been tried

Three rounds of cuts are recorded, none of which changes a row, corner, sample count or numerical option.

| Round | Bench | Cut | Result |
|---|---|---|---|
| after run ci2 (section 8) | model | first bisection merged into the fine run | 6% of the fixture's points, withdrawn at ff (bandwidths moved 3.7 to 4.8%) |
| after run ci2 (section 8) | loop | 120 cycles, steps at 41 and 77 | withdrawn, ff skipped two cycles after the early step where it skipped three |
| this run (section 9) | loop | 125 cycles at 80 MHz | kept, 8.7% of the closed run's points |
| this run | detector | inject_en's fall placed earlier (detector note, section 18) | 2 to 5% of the points, figures moved by more than 0.5 ps, withdrawn |
| this run | detector | truncation error factor 10 (detector note, section 20) | 13 to 18% of the points, trim codes and errors moved by up to 3.5 ps against a run at 3.5, withdrawn |
| this run | model | bisection order, ring runs stopped at their edges (model note, section 7) | at most 3% and 17 s a corner, figures moved at ff, withdrawn |
| this run | detector, model, loop | the divider's select path in place of the whole divider in the fixture (detector note, sections 21 and 22) | about 17% of the detector bench, nine figures moved by 0.5 to 1.2 ps, kept on branch i22-fixture-sel |

### Where the time can still go

Every fixture comparison and every closed-loop time point is paid in device load, which grows with the transistors in the deck. Removing the divider from a replay of one 80 MHz fixture run (tt sample 1) cut the device load of a Newton iteration from 1.14 ms to 0.81 ms, although the divider is a quarter of the fixture's 766 transistors. The next steps, largest first:

- Fewer transistors in every deck that holds the divider: a divider with fewer devices for the same function helps the fixture, the closed loop, the ring and clock_out alike.
- The model bench, whose CPU counts three times: its two fixture sweeps take 388 s at tt.
- The thirteen static control bits of every deck (band, trim, enable, preset, skip, pump_en) each have a bench driver of four transistors, about 7% of the fixture's devices; a source of the same impedance with fewer devices was not tried.
- The model fault is now listed first among the faults, so that the pump and logic faults run beside it. It should save about 56 s, the time that the model fault waited for them in run ci3; no CI run has timed it yet.

ci_time, bench_cpu and detector_cpu stay in the open items with the figures of run ci3.

## 11. Run ci4, with the lengthened pump mirror and the loop gain bench

`.ci/run` on a clean clone of commit 09c94ae with an empty HOME under `taskset -c 0,1` (run ci4) exited 0 after 6470 s (108 minutes), with SIGNOFF PASS for the drawn detector and SIGNOFF OPEN for the main configuration. The commit adds the loop_gain bench at four crossings and changes the pump's mirror and vbuf follower, and no bench's own settings. The other six cores carried a loop bench, the README's command and twelve loop gain runs for about the first 20 minutes, each pinned off cores 0 and 1, and were idle after that, where in run ci3 they carried helpers' runs for 80 minutes.

| Part of run ci4 | Wall time |
|---|---|
| tests, layout, the drawn detector's configuration | 230 s |
| spec check of the main configuration | 4685 s |
| faults check of the main configuration | 1555 s |

The table below gives the benches' own CPU (cpu_s) in run ci4 against their budgets.

| Bench | Budget | Run ci4 |
|---|---|---|
| loop, three corners | 2100 s | 3012 s (closed runs 682, 609 and 822 s) |
| detector, 30 samples | 1800 s | 3263 s (86 to 159 s a sample) |
| model, three corners | 750 s | 1492 s (579, 434 and 479 s) |
| clock_out, 30 samples | 750 s | 704 s |
| ring, three corners | 450 s | 273 s |
| the rest (pump, pfd, detector_range, logic, logic_flow, loop_gain) | 600 s | 773 s, 213 s of it the loop gain bench |

Every bench took 15 to 27% less CPU in run ci4 than in run ci3, the ring bench too (273 against 321 s), whose circuit and settings did not change, so most of the drop is the quieter machine and not a cut. The run is inside the 120 minutes that CI has on two cores and over the 75 of the plan, and no bench but the ring and clock_out is inside its budget. ci_time, bench_cpu and detector_cpu stay in the open items with the figures of run ci4.

