# Model: lock window not measured at tt

## 1. Failure

The model bench's detector timing deck placed fb from 60 to 500 ps after refb, and the wide flag stayed low at every skew at tt (extracted detector). The bench then wrote a lock window of 150 ps into the model's parameters, which it said only in a comment of the parameter file, and the model's lock detection ran on a window that no simulation had shown.

## 2. Cause

The flag is captured on bothd, the delayed reset, and its data input is the first flip-flop output delayed by D and the window delay. In the drawn cell at tt, that input rose 1.09 to 1.19 ns after refb for skews of 60 to 500 ps, while bothd rose 0.62 ns after the later input. The flag therefore turns wide only beyond about 525 ps, outside the deck's skews. The plan sizes the window at about 150 ps.

## 3. Fix

The deck's skews run on to 1000 ps (550, 600, 650, 700, 800, 900 and 1000 ps added), and the bench stops with a message where the flag does not turn from narrow to wide once, as it does where early never flips across the fixture's skews. No value is substituted for either figure.

## 4. Runs

The model bench ran once at each corner (`signoff sim signoff/presample_clock.toml model --corner CORNER`, detector extracted, the rest schematic).

| Corner | Lock window | Arbiter balance point |
|---|---|---|
| tt 27 °C 1.8 V | 525 ps | −5.61 ps |
| ss 125 °C 1.71 V | 750 ps | −5.45 ps |
| ff −40 °C 1.89 V | 360 ps | −5.61 ps |

The windows are 2.4 to 5 times the plan's 150 ps, so the logic declares lock and holds it with errors that large. That is left open for the detector, since the window delay and the capture clock are its own.
