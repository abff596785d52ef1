# Window bench: threshold bracket ordered by the placed shift

## 1. Failure

The window bench at 640 MHz at ss_125C_1v71 (`signoff sim signoff/presample_clock.toml window --corner ss_125C_1v71`, commit 316716a, detector extracted) stopped with "a case 2.208 stage delays early was injected after one 2.042 early was skipped" after its finer grid.

## 2. Cause

The bench ordered the cases by the shift at which it placed each early reference, and required every injected case to come before every skipped one. The placed shift is not the skew that the window sees. Each case follows an on-time reference and the ring's own phase carried from the cases before, so the skew of refb against the ring's own edge moved by up to 0.2 stage delays from one case to the next. Read from the same run's waves, the five finer cases placed 2.04 to 2.21 stage delays early were seen 1.58, 1.62, 1.58 and 1.61 stage delays early and skipped, and 1.42 early and injected (n1's pulse 3.74 stage delays, fb at 101% of the supply, 8 edges). Ordered by the seen skew the decisions were monotonic.

## 3. Fix

The bracket orders the decisions by the seen skew and fails only where an injected case was seen earlier than a skipped one. The placed shifts of the latest injected and the earliest skipped case still place the finer grid and the 1 ps sweep. Tests in tests/test_window_bench.py hold both orders and a bracket whose placed shifts run the other way.
