# Model bench: injection table's share check on the window's over-injection at ss

## 1. Failure

With the pump's mirror lengthened to 1 µm (commit 501cb23), the model bench stopped in its characterisation at ss, 125 °C, 1.71 V and at ss, −40 °C, 1.89 V with "the injected edge does not follow the reference by a share from 0 to 1, so an edge or a sign is swapped". The 640 MHz fixture table at ss, 125 °C put the share of the skew that moved the injected edge at 1.305 between its comparisons at 1.2 and 10.6 ps, against the check's upper bound of 1.3. The tt and ff benches and the loop at tt passed.

## 2. Cause

The window injects more than the whole refb shift near lock at 640 MHz. The pairwise shares of the same table near lock are listed below, with the same characterisation rerun in a scratch driver on the pump before the change.

| Comparisons | Pump before | Pump after |
|---|---|---|
| −57.6 to −19.3 ps | 1.191 | 1.190 |
| −19.3 to −9.6 ps | 1.080 | 1.075 |
| −9.6 to 1.2 ps | 1.294 | 1.305 |
| 1.2 to 10.6 ps | 1.211 | 1.209 |
| 10.6 to 20.6 ps | 1.265 | 1.265 |

Over comparisons 20 to 40 ps apart the share is 1.13 to 1.27, and the comparisons 10 ps apart scatter by about 0.1 about that, from a picosecond or so of timing noise in each. The bound of 1.3, set for a share from 0 to 1 with room for noise, left no room for the over-injection itself, and the pump change moved the worst pair by 0.011, from just under the bound to just over it.

## 3. Fix

The upper bound is now 1.5, and the lower stays at −0.3. A swapped edge adds 2 to the share and a swapped sign turns it negative, so both still fail. tests/test_loopfit.py holds the ss table above, which passes, and the same table with a swapped edge or a 1.6-times edge near lock, which fail. The check beyond half a stage delay early, which the 72 MHz loop at ss meets with a late select (loop_72mhz), is unchanged.

## 4. Runs

The failing runs were `signoff sim signoff/presample_clock.toml model --corner ss_125C_1v71 --samples 0` and the same with `--at temp=-40 --at vdd=1.89`, on commit 501cb23 with the detector extracted. The shares above come from the table that the characterisation passed to the check at ss, 125 °C, in those runs' netlists and in the same netlists with the pump of commit b48cb78.
