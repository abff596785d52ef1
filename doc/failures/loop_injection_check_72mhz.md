# Loop at 72 MHz: injection table stops on an edge held by a late select

## 1. Failure

The loop bench at a 72 MHz reference at ss (`signoff sim` with `python3 benches/loop.py --ref-mhz 72`, commit 0a34f56, detector extracted, the rest schematic, run loop72_ss) stopped in the model's characterisation with "the injected edge does not follow the reference by a share from 0 to 1, so an edge or a sign is swapped". The 80 MHz loop and earlier runs at 67 MHz (ff) and 56 MHz (ss) passed.

## 2. Cause

Beyond half a stage delay early, the injection table requires the injected edge to come before the ring's own edge. The 576 MHz fixture run at ss placed a reference 308.5 ps early, 2.6 ps short of the skip threshold (310.8 ps, 1.79 stage delays). The window's flip-flop resolved late there, and its select held the edge 4.5 ps after the ring's own. The table below gives the last injected comparisons of that run.

| Reference early | Edge against the ring's own edge |
|---|---|
| 135.3 ps | −175.3 ps |
| 270.2 ps | −257.9 ps |
| 290.0 ps | −237.7 ps |
| 308.5 ps | +4.5 ps |

The cycle held its edges. An injection that comes later than the ring's own edge is still a delay that the window adds near its threshold, which neither a full injection nor a skip gives.

## 3. Trial, withdrawn

Commit 556100d let the check pass an edge up to a quarter stage delay late beyond half a stage delay early. With it the same bench (run loop72_ss_b) characterised the model with an injection share of 1.14 and a skip bracket of 4.6 ps, and the loop met every row. The table below gives its figures.

| Figure | 72 MHz, ss, trial check |
|---|---|
| Band, trim code | 1, −14 |
| Lock error | 3.94 ps |
| Reference spur | −45.8 dBc |
| Power | 3.34 mW |
| Edges in every cycle, steps included | 8 |
| Skipped cycles after the early step, transistors and model | 3 and 3 |
| Late-step agreement | 14.5% |
| Bench CPU | 1274 s (closed run 944 s) |

The allowance loosened a check, so it was withdrawn, and the check is as it was before commit 556100d. The late edge is left to the window itself: a window whose flip-flop decides well ahead of the select's use, or a select that cannot move the edge past the ring's own, would meet the check as it stands. Until then the 72 MHz loop at ss stops, and loop_72mhz stands in signoff/pending.
