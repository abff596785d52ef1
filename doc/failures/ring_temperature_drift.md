# Ring: temperature drift beyond the band search's margin

## 1. Failure

At the slow and fast corners the model bench missed its own rows band_search and drift_hold. At ss the band search locked 50 MHz in band 3, which cannot reach the reference inside the control window at every temperature from −40 to 125 °C, and the ramp from 125 to −40 °C at that reference lost lock with vctl above the preset. At ff the search locked 40 MHz in band 7, whose bottom runs too fast at 125 °C, and 65, 76 and 77 MHz near the top of their bands, and three ramps lost lock. The typical corner met both rows. The other misses at ss (76 to 80 MHz, where the model locks with nine output edges a reference cycle or runs vctl to the supply) have a different cause and are listed in signoff/pending.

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

The runs are model bench runs (`signoff sim signoff/presample_clock.toml model --corner NAME --samples 0`) at the three corners, on the schematic. The drift figures come from the characterisation's ring tables, which are transistor runs, and the misses and losses from the real-number model that the same runs parameterise.
