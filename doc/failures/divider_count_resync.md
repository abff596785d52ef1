# Divider: one miscount shifted sel for good

## 1. Failure

With the guard in the ring, a loop run that started with the ring late never injected again after a few cycles. sel stayed low over the compared edges, the ring ran free and the errors jumped between -690 and +660 ps with 7 or 9 output edges in some cycles (18-cycle loop at tt, 27 C, schematic).

## 2. Cause

The count was cleared only by the first comparison after inject_en rose, to keep the clear clear of an early reference's next falling fb edge at the slow corner. Any later miscount, from a runt during acquisition, then moved sel by one output cycle for the rest of the run.

## 3. Fix

Every comparison now clears the count with a one-shot of about five gates after both rises. The ring's guard delays an early reference's injection, so the first falling fb edge after it comes after the clear, and a miscount costs one reference cycle at most.

## 4. Runs

The same 18-cycle loop then injected in every cycle, with 8 output edges in each, and converged after the quarter-cycle step (see the note on the early reference runt).
