# Ring bench: CPU time over its share of CI

## 1. Failure

The ring bench took 658 to 771 s of CPU a corner in the sign-off run at commit 786d3b4, about a fifth of the 3.8 CPU hours that all benches of that run add up to, while CI on two cores has 120 minutes for the whole run.

## 2. Cause

- Every grid point counted five periods of fb after the 2 ns start and every drift point three, where two periods give the frequency of five within 0.15%.
- The whole detector loaded the ring. With inject_en and sel low it holds still, and only its two input gates see refb and fb, but its 196 devices took 44% of the run time.
- Every drift run was bounded at 0.8 and 1.25 times the grid's frequency, so it ran longer and with more steps a period than its own frequency asked for.

## 3. Fix

- Grid and drift runs count two periods of fb from the first crossing after 2 ns. The guard edges are read where they were (the guard's second rise after that crossing), which two periods and the spare quarter period still cover.
- The detector's two input gates, with the detector's own cell and sizes, take its place, and a bench driver holds both low as the idle detector does. A unit test compares them with the detector's netlist. The divider stays whole, because it counts fb and the load on its input inverter's output is part of what fb sees.
- Every drift run after band 0 is bounded within a factor of 1.1 around the grid's frequency times the ratio of drift to grid frequency that the band before gave at the same temperature and control voltage. A point outside its bounds is rerun as before.

## 4. Runs

Decks of the bench with four points each (bands 0 and 7 at 0.7 V and at the top of the window, 14 periods, schematic, commit 786d3b4, run by ngspice with signoff's settings):

- The detector's input gates in place of the whole detector gave the same frequency within 0.003% and the same guard times within 0.4 ps at tt, in 27.7 s against 49.1 s.
- The loads of ring_free in scripts/mdllbench.py gave frequencies 0.18 to 0.36% lower at tt, over the 0.2% that the bench's figures may move, so they are not used. The detector's input gates with the divider's input inverter alone gave 0.03 to 0.06% lower.
- Counted from the first crossing after 2 ns, two periods read 0.15% above five at ff for band 0 at 0.7 V and less elsewhere (0.09% at tt, 0.04% at ss). One period read up to 0.23% above.
- Time steps of 53 to 100 a period moved the two-period frequency by at most 0.013%.

The bench runs before and after the change, one `signoff sim ... ring --corner NAME --samples 0` each, are listed in section 6.3 of the datasheet.

## 5. Second cut

### 5.1 Failure

After the first cut the ring bench still took 416 to 536 s of CPU a corner in the CI run of commit 0ab45cb (8 cores shared by 9 jobs), and 240 to 302 s a corner on the design machine at commit f618f94 (section 5.5). Its budget is 150 s a corner.

### 5.2 Cause

The run time follows the number of devices evaluated at each time point and the number of periods simulated, and hardly the largest step. Trap's error control sets the step at every edge, so a largest step of 1/20 to 1/50 of a period moved the time points of a run by under 2% and the frequency by at most 0.012%. Two parts of the deck set the count.

- The whole divider, 195 transistors, counts fb at every point although nothing of it reaches the ring but its load on fb. On four grid points it took 55% of the CPU (8.8 s against 3.9 s).
- The second counted period is about a third of the points of a run (485 to 577 points against 364 to 408 for one period).

### 5.3 Fix

- The divider's input inverter, every gate on fbn behind it (the inverter that makes fbr, the first counter flip-flop's clock inverter, the select flip-flop's clock inverter and the six pass gates that fbn switches) and its sel stage stand in for the whole divider. The load on the input inverter's output, the reason for which section 3 kept the divider whole, is kept in this way. Each pass gate has its channel tied to the level that its data input holds in the idle divider (pending, held and sm3 low, dsel, sm2 and ss3 high), and the sel stage keeps its own devices with their gates at the idle levels (enb and ss1 high, both low). The inject_en and both drivers, which drove nothing else, are gone.
- The bench reads the supplied netlist and stops when the divider no longer holds every line that the stand-in copies, or holds another element on fbn or sel. Unit tests compare the stand-in device by device with cells/divider.spice and plant a changed size, a changed wire load, an extra gate on fbn and a missing flip-flop.
- Grid and drift points count one period of fb from the first crossing after 2 ns. The guard is read on its first rise after that crossing, and each run goes 0.35 of a period beyond the counted one so that the mux output's fall after it is always inside the run.

The settling time stays at 2 ns and every point keeps its own start from the operating point, so the start-up of the bias lines, which still moves the frequency by about 0.2% at 2 ns, is read the same way as before.

### 5.4 What did not work

Chaining the eight bands in one transient for each control voltage, with the run paused by `stop when time > T`, the band changed by `alter` and the run resumed, was tried at tt on a deck that was not committed. It took 186 s of CPU for the grid against 149 s before, because every band still needs about two and a half periods (a period to settle after the change, the counted period and the guard's edges) while a fresh start costs 2 ns and one and three quarter periods. One drift point read 1068 MHz for band 4 at 1.255 V and −40 °C, about twice its frequency, because switching in a capacitor whose bottom plate had floated can put an extra crossing on fb. A chained reading also sits up to 0.27% below the fresh start's, since the bias lines settle with a time constant near 5 ns. Chaining control voltages needs about 25 ns of settling a step for the same reason.

### 5.5 Runs

The stand-in was compared with the whole divider on decks of the bench with four points (bands 0 and 7 at 0.7 V and at 1.25 V, tt, commit f618f94, two periods each, run by ngspice on signoff's header and netlist with the detector extracted and every other block as its schematic). The table gives the frequencies.

| Point | Whole divider | Stand-in | Change |
|---|---|---|---|
| band 0, 0.7 V | 614.628 MHz | 614.545 MHz | −0.013% |
| band 7, 0.7 V | 239.806 MHz | 239.774 MHz | −0.013% |
| band 0, 1.25 V | 894.494 MHz | 894.282 MHz | −0.024% |
| band 7, 1.25 V | 388.534 MHz | 388.545 MHz | +0.003% |

The figures held within the tolerances below, with the bench as it was at commit f618f94 against the bench at commit 5ad3863, one run of `signoff sim signoff/presample_clock.toml ring --corner NAME --samples 0 -j 1` a corner, detector extracted and every other block as its schematic. Changes in percent are of the frequency, and those in points are absolute.

| Figure | Tolerance | tt | ss | ff |
|---|---|---|---|---|
| Grid frequency, every one of 72 points | 0.2% | −0.034 to +0.054% | −0.047 to +0.033% | −0.040 to +0.099% |
| Drift frequency, every one of 48 points | 0.2% | −0.012 to +0.070% | −0.182 to +0.071% | −0.031 to +0.076% |
| cover_low_mhz, cover_high_mhz, preset_mhz_b0 to b7 | 0.2% | at most 0.044% | at most 0.041% | at most 0.094% |
| overlap_min_pct | 0.1 point | −0.056 | −0.029 | +0.007 |
| drift_pct_v0, v4, v8 and drift_margin_pct | 0.1 point | at most 0.031 | at most 0.080 | at most 0.060 |
| band_step_mhz_0 to 6 | 0.25 MHz | at most 0.15 MHz | at most 0.22 MHz | at most 0.13 MHz |
| band_step_bound_mhz_0 to 6 | 1 MHz | at most 0.50 MHz | at most 0.93 MHz | at most 0.42 MHz |
| band_step_margin_min_pct | 0.2 point | −0.06 | +0.15 | −0.025 |
| guard_margin_ps and guard_lead_ps | 0.3 ps | at most 0.20 ps | at most 0.22 ps | at most 0.14 ps |
| step_reach, k over the grid | 1 in the last printed digit | 0.001, 0.01 | 0.001, 0.01 | 0.001, 0.01 |

The bench's own CPU time, cpu_s, fell as the next table shows. The machine was shared with other runs throughout, with a load average between 3 and 9 on its 8 cores, and the same run varied by up to 28%. The second pair at tt ran back to back at a load average near 4.8. The first runs after the change at tt and ss ran the code of commit 5ad3863 with an earlier wording of one comment, and printed the same figures to the last digit as the later runs.

| Corner | Before (f618f94) | After (5ad3863) | Drift runs after |
|---|---|---|---|
| tt_027C_1v80 | 274.8 s, 350.9 s | 104.9 s, 125.1 s | 44.9 s, 57.9 s |
| ss_125C_1v71 | 240.3 s | 101.9 s, 87.7 s | 42.4 s, 38.8 s |
| ff_n40C_1v89 | 302.0 s | 114.2 s, 125.6 s | 35.7 s, 39.6 s |

In the CI run of commit 0ab45cb, where 9 jobs shared 8 cores, the bench took 416 to 536 s a corner against 240 to 351 s here, so it may still take over 150 s a corner there. Without the loop filter and the preset driver, which only the operating point needs, four points at tt took no less CPU (3.9 s against 3.6 s), so what is left is the ring and the input gates of its loads.
