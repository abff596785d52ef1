# charge_pump: up current falling at the top of the window

## 1. Cause

The first pump mirrored a w=10 l=0.35 replica diode into a w=16 l=0.35 up source with a w=32 l=0.35 cascode. The output therefore ran at the diode's current density, and the short cascode moved the bottom device's drain voltage with isrc. The up current fell short of the down current by 8.2% at vctl = 1.25 V (band 0, tt 27 C 1.8 V) and by up to 12% at ss 125 C 1.71 V during the cascode bias sweep (schematic, /tmp/pump/pump_dc.py and /tmp/pump/tune_run.py).

## 2. Fix

The replica diode is 42 um wide for a quarter of the ring's current, so every mirror device runs at a quarter of the earlier density. The cascodes are l=1 at twice the output width, and the cascode gate diode (pfet_01v8_lvt w=1 l=0.6) leaves about 0.25 V across the bottom device at 1.71 V. The worst mismatch over 0.7 to 1.25 V is now 3.6% (band 0, ss 125 C 1.71 V, schematic, /tmp/pump/pump_dc.py).
