# Ring: clock_out band search ran out of time at ss

## 1. Failure

The first clock_out bench searched the bands for each target with transients that ended after seven periods at half the target frequency. At ss 125 C 1.71 V the slow bands run near 230 MHz at 0.95 V, so the search for 640 MHz found fewer rising edges of fb than it asked for. ngspice then printed a failed measurement, which the run treats as a simulation error, and both mismatch samples gave no duty figure.

## 2. Fix

The search now counts three periods and runs long enough for a band at a quarter of the target, with a time step of a hundredth of the target period. The search runs are also shorter than before, because the step follows the target.

## 3. Runs

clock_out bench at ss 125 C 1.71 V, two mismatch samples, schematic (both runs stopped at the same failed measurement).
