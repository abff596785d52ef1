# charge_pump: non-monotonic trim DAC

## 1. Cause

The trim legs were single devices widened to 1, 2, 4, 8 and 16 um at l=4. These devices run in weak inversion at a few nA, where the current per width falls by about 2x between w=2 and w=32. Steps between adjacent codes ranged from -1.75 to 2.14 units at tt 27 C 1.8 V, with the largest error at the carry into trim4 (schematic, /tmp/pump/trim_dc.py).

The first mirror of the reference chain was also uncascoded at l=0.35, so its current followed its own 1.2 V drain voltage. The unit came out at Icp/1250 at tt and ranged from Icp/870 to Icp/1670 over the corners.

## 2. Fix

Every device after the first mirror is a repeated w=2 l=4 unit, and the first mirror copies the up source with its cascode. Steps now lie between 0.95 and 1.07 units at every corner, and the unit is Icp/3180 at tt, Icp/3440 at ss 125 C 1.71 V and Icp/2940 at ff -40 C 1.89 V (schematic, /tmp/pump/trim_dc.py).
