# Model: step response far from the transistors'

## 1. Failure

After the quarter-cycle early reference step at 640 MHz the model's response differed from the transistors' by 79.7 to 81.0% of the transistors' peak (model_agreement, limit 20%, sign-off run at commit 786d3b4, schematic). At tt the transistors' first cycles after the step cycle were 293, 179, 45, −98, −170, −150 and −114 ps, and the model's were 63, −33, −63, −55 and −45 ps. The model took almost the whole 390 ps step out in the step cycle.

## 2. Cause

Two block transfers of the model held only near lock, and the step drives both far from it.

The mux guard holds an early reference until n4 has fallen, so only a small part of a large early skew reaches the injected edge. The model moved the edge by 1 − β of a skew clamped to ±20 ps and passed the rest of the skew in full. In the detector fixture at 640 MHz and tt, a reference 360 ps early moves the injected edge by only 52 ps, one 120 ps early by 17 ps, and a late reference passes almost in full beyond 120 ps.

The detector's net pump time is 2.4e near lock and jumps to about \|e\| + 320 ps beyond 100 ps of error (fixture at 80 MHz, tt, charge over the pump current). The model used 2e up to D (198 ps) and \|e\| + D beyond, so at 120 ps it pumped 238 ps where the transistors pump 438 ps. The transistor loop's vctl steps after the step agree with the fixture. vctl rose 5.2 mV after the step cycle's 384 ps, where the model's rose 4.5 mV after 398 ps, and fell 3.7 mV after −148 ps, where the model's fell 2.4 mV.

## 3. Fix

Three models were tried, each on the transistor step responses of the sign-off run. Their parameters come only from block runs.

1. The guard as the ring has it. guard rises a fixed delay d_g after n4 falls, n4 falls a share s of a half period ahead of fb's own rise, and the mux output falls at a smooth maximum t_g + w·ln(1 + exp((t_ref − t_g)/w)) of refb and the guard. d_g and s came from the guard's rise against fb in the fixture at 40 and 80 MHz (d_g 132 to 170 ps, s 0.12 to 0.14), and w from β at each frequency (7 to 35 ps at 320 MHz, 60 to 90 ps at 640 MHz). The first cycles came closer, but the smooth maximum stops following an early reference altogether, where the transistors still follow 14% of it.
2. The injected edge's shift against the ring's own edge as a table over skew, from the same fixture with further skews of 0.23, 0.155, 0.077, 0.038, −0.038, −0.077 and −0.13 of an output period at 40 and 80 MHz. The shift follows a late reference in full beyond the table and holds its end value beyond an early one.
3. As 2, and the detector's net pump time as a table over the error from the same fixture comparisons at 80 MHz, scaled by the pump current at each comparison's band and vctl.

The model keeps the third. The falling-edge hold at 0.6 of a half period is gone, because the table bounds how far an early reference can pull the edge.

The net pump time's jump near 100 ps also changes the logic bench's trim-range case. With the reference held 100 ps early by a pump offset, the injected edge follows under a tenth of it, and the model's acquisition at 640 MHz then never runs clean and ends in NO_BAND. The case now takes a late offset of 100 ps, which ends in TRIM_FAIL at code −32 as the case expects. Offsets of +60 to +80 ps still end in TRIM_FAIL.

## 4. Runs

Every agreement in the table below is the model run in Icarus on the stimulus of the loop bench, against loop_step.csv of the sign-off run at commit 786d3b4 (schematic, no mismatch). The parameters of each attempt were the run's own model_params.svh, with the attempt's tables added from the fixture runs at the same corner.

The agreements are listed below.

| Model | tt | ss | ff |
|---|---|---|---|
| Before, 1 − β of a clamped skew | 81.0% | 79.7% | 80.4% |
| 1, smooth maximum of refb and guard | 29.0% | 48.0% | 13.7% |
| 2, injected-edge table | 14.0% | 18.5% | 13.2% |
| 3, injected-edge and net pump time tables | 5.7% | 9.2% | 5.9% |

The first cycles after the step cycle at tt with the third model were 310, 190, 45, −109, −176, −147 and −107 ps, against the transistors' 293, 179, 45, −98, −170, −150 and −114 ps.

The loop bench then ran once at each corner on the third model, with its own characterisation (`signoff sim signoff/presample_clock.toml loop --samples 0`, schematic). The transistor loop's figures were those of the sign-off run.

| Corner | step_agreement_pct | Lock error | Bench CPU |
|---|---|---|---|
| tt | 5.75% | 6.28 ps | 1532 s |
| ss | 8.85% | 10.08 ps | 1398 s |
| ff | 5.97% | 8.87 ps | 1642 s |

The model bench at tt on the third model (`signoff sim signoff/presample_clock.toml model --corner tt_027C_1v80`, through `make logic-params`) gave a reference over bandwidth of 22.2 at 320 MHz and 9.74 at 640 MHz, against 26.0 and 10.2 in the sign-off run, no band search miss and no loss of lock in the ramps. The logic bench (`make logic`) gave no failure and no unknown output on the parameters of that run.

## Later finding

With the tables, the model locked at 80 MHz at ss rings by about ±8 ps with a period of about 16 reference cycles (model bench at ss_125C_1v71, cycles 880 to 915 of the 80 MHz run in the sign-off run of commit 215b6f6). The bandwidth fit then sees only 0.66 of the 10 ps step in the step cycle and refuses the run, so bandwidth_640 has no value at ss. The model bench now prints that reason, leaves ref_per_bw_640 out and goes on to the band search and the temperature ramps, which gave 2 misses and 2 losses of lock at ss, and ref_per_bw_320 of 19 (model bench at ss on the commit after 215b6f6). The ringing follows the weak injection at 640 MHz (DR-14, DR-18): with β of 0.21 and the guard passing under a tenth of an early skew, the loop has little proportional path and little damping.
