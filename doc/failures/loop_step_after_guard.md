# Loop: lock lost after the early reference step with the new guard

## 1. Failure

With the ring guard taken from n2 through the skewed taper, the transistor loop acquired at every corner but lost lock after the quarter-output-cycle early reference step at cycle 56. vctl then ran to 1.78 V at tt and 1.87 V at ff, and swung between 0.97 and 1.51 V at ss. The bench stopped with a measurement error at every corner, so it printed no lock error, spur or power (bench loop, 104 cycles, step at cycle 56, maximum step 1/200 of the output period, schematic, no mismatch).

The injection itself now works. In the step cycle the error was +377 ps at tt, and the next comparison saw −64 ps, where the ring with the earlier guard saw +294 ps.

## 2. Cause

The output edges per reference cycle show a lost count right after the step. At tt the cycle after the step held 4 output edges, because fb stayed low for 7.1 ns until refb fell. At ff the step cycle itself held 4. At ss the count wandered between 7 and 10 for twenty cycles after the step.

This matches the failure note "Divider: the count clear erases the first edge after an early injection". The first falling fb edge after an early injection now comes before the divider's count clear has ended, the clear erases it, and sel rises one fb edge late in the next cycle. The detector then pairs the wrong edges and the pump drives vctl to the rail. In the step cycle at tt, fb rose 815 ps after its previous falling edge, as in steady running, and fell again only 207 ps later, against 750 ps in steady running. That early falling edge is the first one after the injection.

## 3. Fix

None in the loop bench. The fix belongs to the divider's clear path, as that note describes. Until it is made the loop's rows cannot be measured, and the step cycle and run length after the step cannot be set from the trajectories.

## 4. Runs

All runs below are `signoff sim signoff/presample_clock.toml loop --samples 0` at commit 7479fe6, which holds the guard, the three corners in parallel. The edge counts were taken from each run's waveform with the bench's own measurement functions, because the bench stopped before printing them at tt and ss.

The results are listed below.

| Corner | Band | Start vctl | Error at cycle 55 | Step cycle error | Edges a cycle after the hand-over | vctl at cycle 103 | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt | 2 | 1.240 V | −10.0 ps | +377 ps | 4 to 9 | 1.777 V | 1665 s |
| ss | 0 | 1.014 V | −9.8 ps | +372 ps | 7 to 10 | 0.997 V | 1509 s |
| ff | 4 | 1.180 V | −1.9 ps | +421 ps | 4 to 9 | 1.869 V | 1805 s |

The 320 MHz loop (`signoff sim signoff/presample_clock.toml loop_320 --corner tt_027C_1v80 --samples 0` at commit e840293, with the guard, band 7, start at 1.034 V) fails the same way. Its error was 7.8 ps before the step and +805 ps in the step cycle, the cycles after the hand-over held 5 to 9 output edges, and vctl ended at 1.783 V with an error of 695 ps over the last 16 cycles. Its ngspice CPU time was 1370 s.

Before the guard change the same bench at tt gave 8 edges in every cycle from cycle 4 on, a lock error of 6.4 ps, a spur of −44.4 dBc and 3.51 mW, with the ringing step response that the guard note describes.
