# Model: 320 MHz bandwidth not read with the detector extracted

## 1. Failure

With the detector extracted, the model bench printed no ref_per_bw_320 at tt and ff (CI run of commit 5863426). The fit refused the response to the +10 ps reference step because it settles at 1.14 of the step, outside the 0.95 to 1.05 that the fit accepts. At ss it read 17.55. On the schematic the row was met at every corner (15.9 to 22.2, sign-off run of commit 215b6f6).

## 2. What the runs show

The fit takes the ring's own period deviations after the step, whose sum is the step less β times the summed error, so it settles at 1 only when the error after the step sums to zero. In the model at tt and 40 MHz, with that run's parameters, vctl rises by 100 µV in the step cycle and falls back to its old value, but the undershoot that brings it back sums to 11.1 ps of error, 11% more than the step. The pump table's slope is 2.83 over 0 to +10 ps and 2.89 over 0 to −2.5 ps, so the excess does not come from the pump table, and its source in the model is not found yet.

| Step, tt, 40 MHz | Settles at | ref_per_bw_320 |
|---|---|---|
| +10 ps | 1.14 | refused |
| +5 ps | 1.115 | refused |
| +3 ps | 1.08 | refused |
| −10 ps | 0.97 | 18.3 |
| mean of ±10 ps | 1.05 | refused |
| mean of ±3 ps | 1.04 | 18.5 |

β taken from the model's own injection table over the step (0.915 in place of the characterised 0.893) left the +10 ps step at 1.14, so the share is not the cause either, and that change was not kept.

## 3. Status

Attempt 1. The row is listed in signoff/pending. The next step is to trace the model's charge per comparison through the step and the following cycles against the pump table.

## 4. Runs

`vvp -n mdll_run.vvp` of the CI run's tt model folder with `+ref_mhz=40 +step_ps=±10, ±5, ±3`, through scripts/modelrun.py, and loopfit.ref_per_bw on the errors, outside the benches.
