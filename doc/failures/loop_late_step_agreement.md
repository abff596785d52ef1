# Loop: model agreement on the late reference step misses at tt

## 1. Failure

The loop bench now steps the reference a quarter output cycle early and, once settled, back again, and judges the model on the late step. At tt the model's response to the late step differs from the transistors' by 23.95% of the largest transistor response, over the specification's 20% (row model_agreement). Lock error, spur, power and the edge count were met in the same run.

The figures of that run are listed below.

| Figure | Value |
|---|---|
| trim_code (search A on the fixture) | −4 |
| lock_error_ps, last 16 cycles | 4.98 ps |
| spur_dbc | −44.1 dBc |
| power_mw | 3.69 mW |
| step_edges_min, step_edges_max | 8, 8 |
| early_step_error_ps, late_step_error_ps | +378.5 ps, −400.2 ps |
| step_response_peak_ps (late step) | +131.9 ps |
| step_agreement_pct (late step) | 23.95% |
| skipped cycles, transistors | 46 47 48 85 86 87 88 89 |
| skipped cycles, model | none |

## 2. Cause

The mux of this revision still carries the level guard, whose injection share at 640 MHz is 0.31 at tt in the same run's characterisation, and 0.12 to 0.19 for references 0.5 to 2.5 stage delays early. After the late step the loop therefore rings. The largest transistor response is a ringing overshoot of 132 ps, about a third of the step, because the step cycle itself is not part of the response. The largest difference lies on the first undershoot, 10 cycles after the step, where the model's response is −63.1 ps and the transistors' −31.5 ps. The model's settled error ahead of the step is also 13 ps later than the transistors' (+9.9 against −3.2 ps in the mean of the 8 cycles).

On the early step of the same run the model agrees within 4.7%, because the partly injected step cycles put the largest transistor response at 291 ps.

The cycles that the bench lists as skipped are those where the mux output n1 fell nearer the ring's own fb edge than refb's. With the level guard these are weak injections of references 87 to 378 ps early, not cycles that a window skipped. The model skipped none, because its characterisation found no reference up to 2.68 stage delays early skipped on the fixture.

## 3. Fix

None in the loop bench, and the limit is kept. The edge-qualified injection window of the design review (DR-23) replaces the level guard, and the run is repeated on it. Until then model_agreement is listed in signoff/pending.

## 4. Settling lengths

The step cycles were set from three runs of the two-step stimulus at cycles 52 and 92 over 140 cycles, at tt, ss and ff on the same guard, started in parallel. Settled means within 5 ps of the error's final value, which the table below gives in cycles after each event.

| Corner | After the start (from cycle 4) | After the early step | After the late step |
|---|---|---|---|
| tt | 14 | 21 | 24 |
| ss | 21 | 28 | 39 |
| ff | 31 | 27 | 11 |

The early step is placed at cycle 46, after 8 settled cycles at ff, the late step at cycle 82 (28 cycles of settling and 8 settled cycles), and the run ends at cycle 137, 16 cycles after the slowest late settling at ss. Within 3 ps, ss never settled after the early step, because its error wanders by about 4 ps with a period of about 25 cycles.

## 5. Runs

The tt run is `signoff sim signoff/presample_clock.toml loop --corner tt_027C_1v80` at commit e574b9c (schematic, detector extracted, no mismatch). Its CPU was 51.9 s for the fixture's trim search, 228 s for the characterisation, 1106 s for the closed run and 0.2 s for the model, 1396 s in all. The machine was shared with up to seven other ngspice runs, and the first 10 cycles took 93.7 s against 41.1 s in the settling run at tt.
