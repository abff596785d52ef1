# Model: 320 MHz bandwidth not read with the detector extracted

## 1. Failure

With the detector extracted, the model bench printed no ref_per_bw_320 at tt and ff (CI run of commit 5863426). The fit refused the response to the +10 ps reference step because it settles at 1.14 of the step, outside the 0.95 to 1.05 that the fit accepts. At ss it read 17.55. On the schematic the row was met at every corner (15.9 to 22.2, sign-off run of commit 215b6f6).

## 2. Cause

The fit takes the ring's own period deviations after the step, whose sum is the step less the injected moves of the following cycles. It settles at 1 only where those moves sum to zero, which holds for a loop that is linear over the step. The extracted detector and the mux are not linear over 10 ps around the lock point.

- The net pump time, charge over the pump current at 40 MHz and tt, rises with slopes of 2.44, 2.90, 2.65 and 2.20 between the fixture's skews of −20, −10, 0, +10 and +20 ps. The loop locks about 5 ps below the steepest segment, so a +10 ps step is pumped back at a smaller gain than its undershoot, and the undershoot sums to 11.6 ps against the step's 10.
- The injected edge follows refb by 0.84 of a skew on the late side of zero skew and by 0.94 on the early side, where the fit took one β of 0.893 from a line through ±20 ps. The loop locks at −3.2 ps, so the step crosses that kink and its undershoot does not.

The attempt 1 runs had looked for the excess in the pump table's slopes from its own zero (2.83 and 2.89), not from the loop's lock point, so they missed the first cause.

| Step, tt, 40 MHz | Settles at, one β | Settles at, injection table | ref_per_bw_320 |
|---|---|---|---|
| +10 ps | 1.14 | 1.055 | refused |
| +3 ps | 1.08 | 1.06 | refused |
| +1 ps | 0.99 | 0.99 | 18.85 |
| −1 ps | 1.00 | 1.00 | 18.49 |
| −10 ps | 0.97 | 0.95 | 18.31 |
| mean of ±2 ps, injection table | | 1.02 | 18.41 |
| mean of ±10 ps, injection table | | | 18.15 |

## 3. Fix

The model bench now steps the reference by +2 and −2 ps in two runs and averages the two impulse responses, which cancels the even part of both bends. Each cycle's injected move is taken from the characterised injection table at the run's reference, in place of one β. Pairs of ±1 to ±10 ps then read 18.15 to 18.53 at tt. The fit's unit tests hold a loop with a curved pump gain, whose single step is refused and whose pair reads the linear loop, and a loop with an asymmetric injection, whose pairs of ±2 and ±10 ps agree. The step cycle is now the stimulus's, not the error nearest the step.

The new fit read 18.41, 17.35 and 14.81 at tt, ss and ff, so the ff corner missed by a little, because the extracted detector's gain near lock is about 1.4 times the 2e that the loop capacitor was sized for. The loop capacitor went from 2.8 to 3.2 pF. Scaling C_LOOP in the characterised parameter files by 1.1, 1.15 and 1.2 moved ff to 16.7, 17.3 and 18.5, and tt to 20.7, 22.1 and 22.9.

## 4. Status

Fixed at the second attempt. The figures with the 3.2 pF capacitor are in the README, from the sign-off run named there.

## 5. Runs

- Attempt 1: `vvp -n mdll_run.vvp` of the CI run's tt model folder with `+ref_mhz=40 +step_ps=±10, ±5, ±3`, through scripts/modelrun.py, and loopfit.ref_per_bw on the errors, outside the benches.
- Attempt 2: `signoff sim signoff/presample_clock.toml model` at the three corners on the revision before the capacitor change, its tt folder's model run with steps of ±1, ±2, ±3, ±5 and ±10 ps, and the same runs with C_LOOP scaled in each corner's parameter file, outside the benches.
