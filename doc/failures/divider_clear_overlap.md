# Divider: count clear overlaps the next falling edge of fb

## 1. Cause

The second cut cleared the count with a pulse of five inverter delays on every rising edge of both. At ss 125 C 1.71 V both rose 277 ps after the later compared edge and the clear lasted 254 ps, so the counter was held until about 600 ps after that edge. With a reference a quarter output cycle early at 640 MHz, the injected edge brings fb down about 390 ps after the later edge, and that falling edge would have been lost while the clear was still active.

## 2. Fix

Only the first both after inject_en rises clears the count, qualified by the start flag (flagd, the flag delayed by four inverters, keeps the pulse at its full width). In lock the count already returns to zero on the edge that raises sel, so the later clears did nothing except risk this overlap.

## 3. Run

Detector and divider deck at ss 125 C 1.71 V, fb at 700 MHz and refb a quarter cycle early (schematic). The clear pulse and the both timing are measured there, and the 390 ps comes from the ring's five stage delays at 640 MHz less a quarter cycle.

## 4. Later change

Clearing on the first both alone left a miscount in force for good, so every both clears the count again (see the note on count resynchronisation). The overlap found here is avoided by the ring's guard instead, which holds an early reference's injection until the ring's own pulse is 3.3 stage delays wide, so the next falling fb edge comes about 515 ps after the later compared edge rather than 390 ps. Note that the slow corner's margin (clear over by about 600 ps) is not yet shown by a run.
