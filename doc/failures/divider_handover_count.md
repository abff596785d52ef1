# Divider: a second injection after the first comparison

## 1. Failure

With the count cleared on the first rising fb edge after both, the logic bench on the characterised typical parameters reported two injections in one reference cycle in its 60 MHz lock case (model, tt). The model's divider follows the transistor divider gate for gate in its counting and select.

## 2. Cause

Until the first clear the count is the one left by free running, which can be in any state when inject_en rises. The clear comes only on the first rising fb edge after both, so the falling fb edge half an output period after the first injection is still decoded from that free-running count. Where it held state 2, sel rose again on that edge while refb was still high, and the mux passed refb at once as a second injection. In steady running the count is 1 at that edge, so only the hand-over was exposed, in one start of eight.

## 3. Fix

From the rise of inject_en until the first both clears the start flag, the count is held at zero (clear = pulse or (flag and inject_en)). The falling edge after the first injection then decodes state 0 and counts to 7, and the first clear brings the count to its steady value. div stops during that interval, which the logic does not read outside the band search.

## 4. Runs

Logic bench on the characterised typical parameters (model): failures = 1 (lock_60mhz, one assertion failure) before the fix and 0 after it. The transistor loop at the three corners with the fix is in the sign-off run.
