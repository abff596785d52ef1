# Ring: mux output left floating while sel changed

## 1. Failure

In the first transistor loop at tt, 27 C, the quarter-output-cycle early reference step at cycle 56 lost the ring's own edge. fb rose only to 1.03 V, the detector never set DN, and the up switch stayed on for 7 ns. vctl ran to 1.78 V and the loop held there with 8 edges a cycle, outside the control window (`make loop`, run of bench loop, schematic).

## 2. Cause

The mux's select came from the divider's sel through one minimum inverter, which also drove 18 um of select gates. While sel rose, selb lagged by about 250 ps, and for that time neither branch of the mux could pull its output up. The output had just started to rise after fb fell, so it stopped at 0.85 V. The early reference then pulled it down again, and the ring's own eighth edge left the mux as a runt that died in stages 2 to 5.

## 3. Fix

The ring makes its own select pair. selb_i is an inverter of sel (w=4/2) and sel_i an inverter of selb_i (w=12/6), so selb_i always moves first. On a rising sel the branch being enabled then pulls up before the other lets go, and on a falling sel the same holds for the pull-downs. With equal data on both inputs, which the sequence guarantees whenever sel moves, the mux output is driven throughout. The divider's sel now sees one small inverter and the detector's gate.

## 4. Runs

A 24-cycle loop at tt with the step at cycle 12 then gave an error of +253 ps in the step cycle and -290 ps in the next, recovering by a factor of about 0.84 a cycle, with 8 output edges in every cycle.
