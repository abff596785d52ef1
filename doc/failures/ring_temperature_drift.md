# Ring: temperature drift beyond the band search's margin

## 1. Failure

At the slow corner the model bench missed its own rows band_search (6 misses) and drift_hold (4 losses of lock). The band search locked 50 MHz in band 3 and 76 to 79 MHz in band 0, and in each case the band cannot reach the reference at every temperature from −40 to 125 °C inside the control window. The ramps lost lock at 79 and 80 MHz. The typical corner met both rows.

## 2. Cause

The ring's frequency at fixed band and vctl moves with temperature by far more than the plan assumed. The largest change over the table, in % of the slower value, is listed below with the change at the preset alone.

| Corner | Whole window | At the preset |
|---|---|---|
| tt 27 °C 1.8 V | 21.2% | 3.5% |
| ss 125 °C 1.71 V | 30.6% | 9.3% |
| ff −40 °C 1.89 V | 14.7% | 14.7% |

Near 0.7 V the V-to-I's thresholds fall as the die heats, so the ring runs faster when hot. Near the preset the mobility term wins and the ring runs slower when hot. The band search keeps a margin of 5 counts in 64 (7.8%) above the reference at the preset, which covers the typical corner only. A band chosen with that margin at ss can lose more than its margin at the top when the die cools, and a band whose bottom sits close to the reference at 0.7 V runs too fast there once the die heats.

## 3. Fix

Not fixed. Either the ring's temperature coefficient must come down where the loop operates, or the search's margin and the band steps must cover the drift that the table shows. A margin of 10.8% (9.3% plus one count) at ss still leaves band 0 at the ss preset (712 MHz) 1.4% above 640·(1 + m), so the first path is the one with room at ff, where the preset drift is 14.7%.

## 4. Runs

Both runs are model bench runs (`signoff sim signoff/presample_clock.toml model --corner NAME --samples 0`) on the schematic. The drift figures come from the characterisation's ring tables, which are transistor runs. The model's ff runs stopped on a division by zero in the model's temperature interpolation (corner temperature equal to −40 °C), so no ff row of the model was measured.
