# Ring: an early reference cuts the ring's own edge

## 1. Failure

With the select fixed, the loop still lost the ring's own edge when the reference stepped a quarter output cycle early at lock (cycle 56 of the loop bench, tt, 27 C, schematic). The mux output rose to 1.36 V before the early reference pulled it down, and the runt died in stages 2 to 5. The detector saw only UP, sel stayed high, and the ring stalled until the reference fell half a reference cycle later. vctl then ran out of the window, as in the note on vctl runaway.

## 2. Cause

A rising edge at the mux output takes about 0.3 of an output cycle. A reference that is early by x leaves the ring's own pulse at the mux output only half a cycle less x wide, so for x near a quarter cycle the pulse never reaches full swing. The plan's sel timing keeps sel high until the ring's own edge reaches the detector, but the early injection itself destroys that edge.

## 3. Fix

The mux output may now only fall while guard is high. guard is stage 4's output inverted, so it rises three stages after the mux output rose. An early reference therefore injects no sooner than about 1.7 stage delays before the ring's own edge would have, the ring's own pulse is at least 3.3 stage delays wide and reaches fb, and the detector measures the full error. The injection restores the phase completely for errors up to about 0.17 of an output cycle and by that amount beyond. In steady running guard rises two stage delays before the compared edge, so it does not move the locked edge. The pull-up stack carries a matching always-on device, and every other stage output carries a dummy of the guard inverter's input.

## 4. Runs

An 18-cycle loop at tt that started with the ring late by 170 to 370 ps and took the quarter-cycle step at cycle 10 gave 8 output edges in every cycle and errors of +554, +399, +182, +19, -85 and -94 ps after the step, converging from there.

## 5. Later

This guard rose after fb at 640 MHz and timed the injected edge. It is now taken from stage 2, as described in the note "Ring: the pulse-width guard timed the injected edge".
