# Pump, pfd and detector_range benches: CPU time over their share

## 1. Failure

The benches other than loop, detector, clock_out, ring and model have 600 s of CPU together over the three corners. In the CI run of commit 0ab45cb the pump bench alone took 114 to 567 s a corner, the pfd bench about 82 s and detector_range 86 to 106 s, with the logic bench still to add.

## 2. Cause

- Every operating point of the pump bench costs seconds, because Newton needs a few hundred iterations around the sink's copy branch and falls back on gmin and source stepping (doc/failures/pump_bench_convergence.md). The bench ran 25 of them a corner: one for the preset, one for each band's staircase and one for each of the 16 trim runs. With the single-device DAC the same deck took 115 s at tt and 535 s at ff, almost all of it in these operating points.
- The staircase held every level for 2 us where 1 us settles, except for the first level after a band switch.
- Every deck that holds a pump carried the trim DAC's 111 unit devices (doc/failures/charge_pump_trim_geometry.md). In the pfd and detector_range fixtures the pump's 171 transistors were about half of the circuit.
- detector_range ran all three near-end offsets on each side, though the first already fails at every corner, and narrowed each side from a bracket about 2 ns wide, ten runs a side, although the two edges lie within a few picoseconds of each other.

## 3. Fix

- The pump bench runs every band in one transient with one operating point. Each band opens with one unmeasured level 20 mV below 0.6 V, the staircase follows at 1 us a level, and a 6 us hold at the preset ends the band. Two more pump copies with both outputs on their own vbuf hold codes −32 and 31 throughout, and their feed sources give the trim ends at the end of the hold. A code change inside the transient was tried first: the DAC's gate lines then took up to 5 us to settle to 1% in band 7, and the trapezoidal rule rang at up to half the trim current from one time step to the next. The unmeasured first level is there because the trapezoidal rule rang at 0.07% through the first level after the band switch and the 0.7 V fall of vctl, which failed the 5e-4 settling check.
- The DAC's unit chains and bits are single devices.
- detector_range runs the near-end offsets outwards until one fails, and starts the second side with two offsets 10 ps either side of the first side's narrowed edge. Wherever the second edge lies, the narrowing still brackets it from all the offsets run, so only the number of runs depends on the two edges' nearness.

The settling checks, their thresholds, the probes, the resolution of 4 ps and the tolerances of every simulation are unchanged. Nothing is carried from one run to another.

## 4. Runs

All runs are `signoff sim CONFIG BENCH --corner C -j 1`, the pump bench on the schematic, the pfd bench on the extracted detector with the pump and bias schematics (signoff/detector.toml), and detector_range with signoff/presample_clock.toml. The runs before are on commit f618f94, those after on commit bc5d41b (pump) and 35f0cea (pfd, detector_range, whose files are the same at bc5d41b). The machine was shared with other runs, with a load of about 9 for the runs before at tt and 3 to 6 for the others, so CPU figures can differ by up to 40% for the load alone.

| Bench | Corner | CPU before | CPU after |
|---|---|---|---|
| pump | tt_027C_1v80 | 332 s | 15.1 s |
| pump | ss_125C_1v71 | 70.7 s | 14.3 s |
| pump | ff_n40C_1v89 | 140 s | 15.8 s |
| pfd | tt_027C_1v80 | 142 s | 91.4 s |
| pfd | ss_125C_1v71 | 89.6 s | 73.2 s |
| pfd | ff_n40C_1v89 | 87.8 s | 69.8 s |
| detector_range | tt_027C_1v80 | 138.5 s | 72.4 s |
| detector_range | ss_125C_1v71 | 92.3 s | 57.5 s |
| detector_range | ff_n40C_1v89 | 104.7 s | 63.3 s |

The three benches now take 473 s over the three corners, which leaves 127 s for the logic bench. The pfd bench gains from the smaller pump alone and is now the largest of the three. Its three transients (the line, the balance point and the probes) are the fewest its figures need, and its tolerances set the cost of each.

The pfd and detector_range figures before and after are given in the next table, at tt, ss and ff in that order.

| Figure | Before | After |
|---|---|---|
| pfd balance_ps | −5.043, −18.6, −20.13 | −5.04, −18.61, −20.13 |
| pfd line_zero_ps | −5.217, −20.15, −20.94 | −5.208, −20.16, −20.96 |
| pfd slope_fc_per_ps | 0.05077, 0.06938, 0.04499 | 0.05079, 0.06936, 0.04496 |
| pfd fit_residual_ac | 74.2, 82.8, 37.0 | 73.9, 84.0, 37.4 |
| pfd dead_zone_ps | 0, 0, 0 | 0, 0, 0 |
| pfd detector_power_uw | 206.2, 191.8, 221.5 | 206.2, 191.8, 221.5 |
| detector_range blind_zone_neg_ps | 1336, 1730, 1056 | 1336, 1730, 1056 |
| detector_range blind_zone_pos_ps | 1330, 1722, 1052 | 1330, 1721, 1052 |
| detector_range linear_range_pi | 3.5724, 3.4463, 3.6621 | 3.5724, 3.4463, 3.6621 |
| detector_range transients (offsets run) | 34, 34, 34 | 25, 25, 25 |

The pump bench's preset, Icp and match figures are unchanged after the change at all three corners, and every offset figure is within 0.01 mV (pump_match 2.33%, 1.97% and 2.59%, buffer_offset 2.21, 2.79 and 1.98 mV at tt, ss and ff). Its trim ends now come from their own pump copies. On the same cell the match copy's difference of up and down currents had given them up to 1.7% higher at 31 (390.2 against 383.6 nA in band 0 at tt), and the 2 us runs from their own operating points up to 0.3% lower in magnitude at −32 in band 7 (161.8 against 161.4 nA). An operating point deck of one pump gives 383.4 and −404.0 nA in band 0, against 383.6 and −404.2 nA from the bench.

For detector_range a tolerance of 4 ps (the narrowing's resolution) is held for each blind zone, which is 0.0013π in the linear range. For pfd the tolerances are 0.03 ps for the balance point and the line's zero, 0.2% for the slope, 2 aC for the fit residual, 0 ps for the dead zone and 0.1% for the detector's power. The pfd figures move only with the pump's trim DAC, which is off at code 0 in that fixture.
