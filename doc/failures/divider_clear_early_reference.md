# Divider: the count clear erases the first edge after an early injection

## 1. Failure

With the reference a quarter output cycle early at 640 MHz, the first falling fb edge after the injected edge came before the divider's count clear had ended, by 331 ps at tt and 403 ps at ss. The divider counted that edge and the clear then erased it, so sel rose one fb edge late in the next cycle, and the detector did not reset in that cycle (divider_clear bench, schematic, no mismatch).

## 2. Cause

At lock the first falling fb edge after a comparison comes half an output period after the compared edge. For a reference early by x it comes x sooner, because the injected edge now follows refb in full. both rises 320 ps after the ring's own edge at ss, the clear starts 185 ps after both and lasts 235 ps, so the clear ends about 740 ps after the ring's edge, against 790 − 396 ps for x a quarter cycle. The previous guard held an early reference until n4 had fallen, which kept the first falling fb edge near its steady time and hid the case. It also timed the injected edge at lock, which the note on the pulse-width guard describes.

## 3. Fix

None yet. A guard that holds a quarter-cycle early reference long enough would again time the locked edge, so the fix must shorten the path from the later compared edge to the end of the clear to under a quarter output cycle less 50 ps (340 ps at 640 MHz), or keep the first count edge after the injection from being cleared.

## 4. Runs

The divider_clear bench runs the whole MDLL with vctl held at the 640 MHz lock point, the pump off and the reference at exactly an eighth of the free ring's frequency, and steps the reference a quarter output cycle early in its fifth cycle. It prints the time from the end of the clear to the first falling fb edge after refb, in the cycle before the step (steady) and in the step cycle.

The results are listed below.

| Guard | Corner | Steady | Step |
|---|---|---|---|
| n4 inverted, before the change | tt | 185 ps | 180 ps |
| n4 inverted, before the change | ss | 8 ps | 27 ps |
| n2 through the skewed taper | tt | 179 ps | −331 ps |
| n2 through the skewed taper | ss | 27 ps | −403 ps |
