# Behavioural loop: lagging-channel glitch of the XOR augmentation

## 1. Failure

For an error larger than D, the lagging pump switch was expected to stay off. In the behavioural loop it conducts for about 8 ps when its own flip-flop rises. In the 2 ps run, the step cycle (e = +390 ps) raised vctl by 3.436 mV where Icp·(e + D)/C gives 3.50 mV, so about 10 ps of the 490 ps pulse was cancelled.

## 2. Cause

AND2 = XOR2·DN. When DN rises after UP(D) is already high, the AND sees DN high while XOR2 is still high for the XOR delay, and passes a pulse of that width. AND1 behaves the same way when UP is the lagging edge. The transistor detector has the same race between its XOR and its AND.

## 3. Fix

Kept in the stand-ins. Since XOR1·UP equals UP·NOT DN(D), and XOR2·DN equals DN·NOT UP(D), the same function can be built without the reconvergent path from each flip-flop, which removes the race. Left as it is, the glitch lowers the large-signal loop gain by about 2% at a quarter-cycle error and has no effect inside ±D.
