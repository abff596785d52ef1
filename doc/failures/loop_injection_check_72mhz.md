# Loop at 72 MHz: injection table stopped on an edge held by a late select

## 1. Failure

The loop bench at a 72 MHz reference at ss (`signoff sim` with `python3 benches/loop.py --ref-mhz 72`, commit 0a34f56, detector extracted, the rest schematic, run loop72_ss) stopped in the model's characterisation with "the injected edge does not follow the reference by a share from 0 to 1, so an edge or a sign is swapped". The 80 MHz loop and earlier runs at 67 MHz (ff) and 56 MHz (ss) passed.

## 2. Cause

The injection table checks the share of a reference shift that the injected edge follows up to half a stage delay early, and beyond that only asked the edge to come before the ring's own. The 576 MHz fixture run at ss placed a reference 308.5 ps early, 2.6 ps short of the skip threshold (310.8 ps, 1.79 stage delays). The window's flip-flop resolved late there, and its select held the edge 4.5 ps after the ring's own. The table below gives the last injected comparisons of that run.

| Reference early | Edge against the ring's own edge |
|---|---|
| 135.3 ps | −175.3 ps |
| 270.2 ps | −257.9 ps |
| 290.0 ps | −237.7 ps |
| 308.5 ps | +4.5 ps |

The cycle held its edges, and such an edge is what the metastability case of the window bench allows. The check, which guards against a swapped edge or sign, took it for one.

## 3. Fix

Beyond half a stage delay early the injected edge may now come up to a quarter stage delay (43 ps here) after the ring's own edge, and the sign check reads the comparisons up to half a stage delay only. A swapped edge, which moves the edge by the reference's whole shift, still fails, and the unit tests hold a case of each (tests/test_window.py). A table that the old check passed is unchanged. The rerun is in section 4.

## 4. Runs

The same bench on commit 556100d (run loop72_ss_b) characterised the model at 576 MHz with a skip threshold of 1.79 stage delays (310.8 ps, bracket 4.6 ps) and an injection share of 1.14, and the loop met every row there. The table below gives its figures.

| Figure | 72 MHz, ss |
|---|---|
| Band, trim code | 1, −14 |
| Lock error | 3.94 ps |
| Reference spur | −45.8 dBc |
| Power | 3.34 mW |
| Edges in every cycle, steps included | 8 |
| Skipped cycles after the early step, transistors and model | 3 and 3 |
| Late-step agreement | 14.5% |
| Bench CPU | 1274 s (closed run 944 s) |

The model bench at tt on the same commit (`make logic-params`) wrote the same parameter file as before, value for value.
