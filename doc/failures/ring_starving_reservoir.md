# Ring: starving devices acting as a reservoir

## 1. Failure

The first ring mirrored the V-to-I diode (pfet_01v8_lvt w=40 l=0.35) straight into the starving devices. Enough current for 1 GHz needed pfet_01v8_lvt w=120 to w=200 in every stage, and band 0 then tuned only from 1066 MHz to 1129 MHz over the whole control window at tt.

## 2. Cause

The drain capacitance of such wide devices is larger than the stage load. Each edge draws its charge from the virtual rail, and the starving device only refills the rail between edges. The ring then behaves as an inverter ring on a supply set by its own average current, whose frequency follows the current only weakly.

## 3. Fix

The V-to-I current is copied into separate bias diodes of high overdrive (nfet_01v8 w=2 l=0.5 and pfet_01v8 w=6 l=0.5), and the starving devices are w=36 and w=12 at l=0.5. Their drain capacitance is small against the stage load.

## 4. Runs

Quick sweep deck of the ring alone with agreed gate loads, band 0, tt 27 C 1.8 V, schematic.
