# Loop: no recovery once vctl leaves the window

## 1. Failure

After the lost edge described in the note on the ring's select, vctl rose to 1.78 V and stayed there for the rest of the run, with a steady error of -52 ps and 8 output edges a cycle (first loop run at tt, 27 C, schematic).

## 2. Cause

Above about 1.5 V the pump's cascoded up source has no headroom left, and the replica's currents are far outside their design range, so up and down charges balance at a point that is not a lock of the ring. Nothing in the analog blocks brings vctl back into the window.

## 3. Fix

None in the analog blocks yet. The lost edge that started it is fixed. Recovery belongs to the logic, which asserts loss of lock when wide stays high and restarts from the preset. Until the logic exists, the loop bench fails on such a run through its lock error.
