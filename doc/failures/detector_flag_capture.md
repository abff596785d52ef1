# Detector: early flag missed at small errors

## 1. Cause

The early and wide flip-flops were first clocked by both itself. The arbiter's filter output (f1) charges from the latch node q2, which had not reached the rail when both rose, so the master of the capture flip-flop closed on a value near mid-supply. With refb 20 ps ahead of fb, early read 0.

## 2. Fix

A two-inverter buffer follows the filter, and both flags are captured on bothd, the copy of both delayed by one cell D that also drives the flip-flop reset. The hazard after both is later still, because sel must fall and pass through the input gate before the arbiter can flip. early now resolves a 5 ps error in both directions at tt.

## 3. Run

Detector sweep deck at tt 27 C 1.8 V with errors of -5, 0 and +5 ps (schematic).
