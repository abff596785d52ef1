# Detector: both too late for the divider

## 1. Cause

In the first cut both was NAND(NAND(UP, DN), inject_en), taken after the flip-flop output inverters. From the later input edge to both this took 314 ps at tt, so sel could not fall within 340 ps at the slow corner. The same gate held both high for as long as inject_en was low, which would also have held the divider's count in clear while the band search needs div.

## 2. Fix

both is a NOR of the two flip-flops' inner nodes, one gate after the clock-to-output stage, and inject_en low resets the flip-flops through rstn only. The divider clears sel with both in its output NOR. With the divider, both rises 214 ps after the later edge and sel falls 261 ps after it at tt. At ss 125 C 1.71 V the figures are 266 ps and 335 ps, which leaves 5 ps against the 340 ps limit.

## 3. Run

Detector sweep deck at tt 27 C 1.8 V, and the detector and divider deck at tt and ss 125 C 1.71 V with fb at 700 MHz (schematic).
