# Model: 320 MHz bandwidth not read at ss, a table knot beside the lock

## 1. Failure

At ss_125C_1v71 the model bench printed no ref_per_bw_320. The fit refused the mean of the ±2 ps step responses at 40 MHz because it settles at 0.945 of the step (+2 ps: 1.004, −2 ps: 0.887), below the 0.95 that the fit accepts. bandwidth_640 read 29.59 in the same run, and bandwidth_320 was read at tt and ff.

## 2. Cause

The model's detector reads its net pump time from the fixture's comparisons, linear between skews about 10 ps apart near lock. At ss at 320 MHz the locked model (error −2.704 ps, band 4, trim −1) puts the detector's argument at +6.93 ps, 0.53 ps above the knot at +6.40 ps. The net time rises 2.49 ps a picosecond below that knot and 2.96 above it. The +2 ps step and its undershoot stay above the knot. The −2 ps step reaches 1.47 ps below it and its overshoot stays above, so it is pumped back at the lower gain and its response settles short. The first error after the step moves by −0.260 ps for +2 ps and by +0.221 ps for −2 ps, a ratio of 0.85. Averaging the pair cancels a smooth bend but not a change of slope at a point.

The injection table is read with the same key in the ring and in the fit (the fixture skew fb − refb against the model's own − t_in), and its knots lie 3.9 and 6.2 ps from the lock, outside the step's reach. It takes no part in this failure.

The knot at +6.40 ps is where the fixture happened to place a skew, not a feature of the extracted detector. A fixture run every 2 ps from −26 to +14 ps at 40 MHz, band 4, 0.926 V gives net-time slopes of 2.1 to 2.6 up to −6 ps, then 2.9, 3.9 and 3.0 over −5 to −1 ps next to the arbiter's balance point, and 2.8 to 2.1 above. The 10 ps table draws that rise as one chord of 2.96 and puts a knot 0.5 ps from the lock. The first comparison of a fixture run, which follows two ring cycles, nets 1.4 ps less than the same skew later in the run.

With the model unchanged, the bandwidth depends on the step (Icarus on the run's parameter file):

| Step | Settles at, + and − | ref_per_bw_320 |
|---|---|---|
| ±0.5 ps | 1.014, 1.000 | 17.90 |
| ±1 ps | 1.007, 0.928 | 17.80 |
| ±2 ps | 1.004, 0.887 | refused |
| ±4 ps | 1.029, 0.865 | refused |

Moving the one point at +6.40 ps onto the chord of its neighbours gives 1.010 and 1.001 and reads 19.85 at ±2 ps.

## 3. Fix

The characterisation adds a fixture run at each reference with comparisons every 2 ps within 16 ps of the arbiter's balance point, where the trim holds the lock. A least-squares cubic through their charges replaces the coarser skews of the pump table there. The run's first comparison leads in at the centre and is dropped. The sum check of the fit is unchanged.

The raw 2 ps comparisons were not enough. With them in the pump table the model bench read 18.10 at ss (run model_ss), but at tt the pair settled at 1.379 and 0.785 and no bandwidth_320 was read (run model_tt). Between neighbours 2 ps apart the slope of the net time moved by up to 0.4 (2.19, 2.63, 2.98, 2.55 at tt), so the table kept a kink at every knot. Next to the arbiter's balance point one segment rose 4.0 at tt and 3.9 at ss, and that rise recurs at both corners. The cubic keeps the gain's rise towards the balance point (2.0 to 3.05 and back over ±16 ps at tt) but not the 2 ps spike, so the table reads the gain at the scale of the ±2 ps step. Its residual is 0.6 ps of net time at both corners.

The injection table keeps its 10 ps skews. At ss at 640 MHz the injected edge's share between fine skews 1.5 to 2 ps apart ran from 1.11 to 1.38 around a mean of 1.19, and the table's check, which refuses a share above 1.3 between neighbours, stopped the bench.

The parameter files of runs model_ss and model_tt with their 2 ps points replaced by the cubic read the following in Icarus at ±2 ps.

| Corner | Pump table near lock | Settles at, + and − | ref_per_bw_320 |
|---|---|---|---|
| ss 125 °C 1.71 V | raw 2 ps points | 1.146, 0.850 | 18.10 |
| ss 125 °C 1.71 V | cubic | 1.022, 0.996 | 18.19 |
| tt 27 °C 1.8 V | raw 2 ps points | 1.379, 0.785 | refused |
| tt 27 °C 1.8 V | cubic | 0.998, 0.993 | 18.69 |

The model bench with the cubic then read the following. The bench took 487 s of CPU at ss and 610 s at tt, against 354 s at ss before, of which the two new fixture runs took 148 s at ss and 164 s at tt.

| Corner | Run | bandwidth_320 | Settles at, + and −, 320 MHz | bandwidth_640 | Settles at, + and −, 640 MHz |
|---|---|---|---|---|---|
| ss 125 °C 1.71 V | model_ss2 | 18.16 | 1.022, 0.998 | 30.20 | 1.059, 0.983 |
| tt 27 °C 1.8 V | model_tt2 | 18.63 | 1.000, 0.994 | 22.34 | 1.003, 0.987 |

The fit's unit tests hold a detector whose gain rises from 2.6 to 3.9 over 5 ps above the lock. Sampled every 10 ps with a knot 0.5 ps below the lock, the fit refuses its ±2 ps pair. Sampled every 2 ps, it reads the linear loop at the gain of the lock within 10%. The cubic's test holds a cubic with ±0.4 ps of alternating noise, whose chord slopes it must return within 0.05.

## 4. Open

The bandwidth is sensitive to the injection share near lock. With the 2 ps sweep merged into both tables, the failing run's file reads 20.77 to 20.97 for steps of ±0.5 to ±2 ps, 14% above the pump-only figure. The 10 ps table's segment through the lock has a share of 0.974, where the 2 ps skews give 0.99 to 1.06 between neighbours and the line through the near-lock skews gives 1.034. An injection table at 2 ps needs a share check that allows for the mux's timing noise, which was not changed here.

The model reads the two tables at keys that differ by 3.34 ps at ss at 320 MHz. The ring looks up its injected move at the error itself, while the detector looks up its net time at the error less the untrimmed offset plus the pump's mismatch term, which puts the same lock 3.34 ps lower on the fixture's skew. This was not changed here.

## 5. Runs

- The failing run: `signoff sim signoff/presample_clock.toml model --corner ss_125C_1v71` (model on parameters characterised with the detector extracted and the rest schematic), its folder copied to /work/runs/bw/ss_run.
- Steps of ±0.5 to ±4 ps: `vvp` of the model through scripts/modelrun.py on that run's model_params.svh, read with loopfit.ref_per_bw outside the benches.
- model_ss and model_tt: `signoff sim signoff/presample_clock.toml model` at ss_125C_1v71 and tt_027C_1v80 with the raw 2 ps points in the pump table. model_ss2 and model_tt2: the same with the cubic. All are the model on parameters characterised with the detector extracted and the rest schematic.
- The 2 ps sweep: the detector fixture (scripts/detfixture.py) at ss, 40 MHz, on the failing run's netlist (detector extracted, the rest schematic), placed skews 0, −30 to +10 ps every 2 ps and 0 again, run outside the benches.

## Fewer fine comparisons

The fine run every 2 ps added 150 to 165 s to a model bench, and the characterisation inside every loop run takes it as well. Because the cubic smooths the charge's noise anyway, the fine run now places its skews every 4 ps over the same ±16 ps, nine comparisons where there were seventeen. The model bench at each corner with that step (`signoff sim signoff/presample_clock.toml model --corner C`, commit b401f02 with the step changed, runs m4_tt, m4_ss and m4_ff) read:

| Corner | bandwidth_320 | bandwidth_640 | Fine run's CPU, 320 and 640 MHz | Bench CPU |
|---|---|---|---|---|
| tt 27 °C 1.8 V | 19.00 | 22.52 | 57.0 s, 39.9 s | 529.8 s |
| ss 125 °C 1.71 V | 18.47 | 28.48 | 49.3 s, 33.9 s | 392.2 s |
| ff −40 °C 1.89 V | 26.63 | 30.83 | 57.8 s, 49.6 s | 486.9 s |

Against the 2 ps runs the readings moved by 0.37 (tt) and 0.31 (ss) at 320 MHz and by 0.18 and 1.72 at 640 MHz. Every bench ran with other simulations sharing the machine.
