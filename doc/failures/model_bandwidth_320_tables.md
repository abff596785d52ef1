# Model: bandwidth at 320 MHz on the 320 MHz detector table

## 1. Failure

With the detector's transfer and offset taken at 320 MHz for the 40 MHz runs, the model's bandwidth at 320 MHz at ss is Tref/13.07, outside the specification's Tref/60 to Tref/15 (bandwidth_320). The model had used the 640 MHz detector table and offset at every reference, so the row was read on a detector characterised at another frequency.

## 2. Cause

The model reads the detector's net pump time from the fixture's comparisons, linear between skews about 10 ps apart near lock, and a ±2 ps step stays inside one segment. At ss the model locks at −4.7 ps, where the detector's argument (the error less the untrimmed offset) is about +5 ps. At 320 MHz that lies between fixture points at 3.1 and 13.1 ps, whose net time rises 2.97 ps a picosecond of error. The 640 MHz table puts the same lock between −39 and 0.5 ps, where it rises 2.15. The loop's proportional gain is therefore about 38% higher on the 320 MHz table, and the net time's slope near lock at 320 MHz runs from 2.3 to 3.0 over −7 to 34 ps, so the curvature is the detector's, not one noisy point.

## 3. Fix

None in the model. The tables stay those of the frequency the loop runs at, and bandwidth_320 at ss is a listed miss. The loop's gain at 320 MHz at ss, or the detector's curvature near lock, is a design change for the loop.

## 4. Runs

Every figure is from the model bench (`signoff sim signoff/presample_clock.toml model --corner CORNER`, detector extracted, the rest schematic). The second column reruns the same bench's 40 MHz step pair on its own parameter file with the 640 MHz detector table and offset copied into the 320 MHz ones.

| Corner | 320 MHz tables | 640 MHz detector table at 320 MHz |
|---|---|---|
| tt 27 °C 1.8 V | 19.04 | 21.50 |
| ss 125 °C 1.71 V | 13.07 | 20.17 |
| ff −40 °C 1.89 V | 19.83 | not run |
