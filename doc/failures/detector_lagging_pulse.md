# Detector: lagging pump pulse lost at small errors

## 1. Cause

The first cut used a complementary XOR whose output rose only after the inverted copy of its undelayed input had fallen, and a delay cell D of about 100 ps. The lagging channel's AND pulse (D minus the error) was then narrower than the NAND3 and switch drivers could pass. At 20 ps of error the lagging switch gate pulse fell from 150 ps to 34 ps, and the net charge jumped from 0.2 fC to 3.2 fC, which is a dead zone in all but name.

## 2. Fix

The XOR is a pass-gate XOR that passes the undelayed input straight through while the delayed input is low, the NAND3 pull-down was widened to 3 um, and the load of the delay cell was raised to an nfet of 1.5 um by 1 um, which gives D of 200 ps at tt. The charge is now linear with a gain close to 2 from -100 ps to +100 ps. Between 100 ps and 125 ps of error the lagging pulse still drops out in one step, because a pulse shorter than about 100 ps does not pass the AND gate and its drivers.

## 3. Run

Detector sweep deck at tt 27 C 1.8 V, 80 MHz, errors set per cycle by PWL sources behind two-inverter drivers (schematic).
