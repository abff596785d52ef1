# Logic bench: threshold counts left to the ring's phase

## 1. Failure

With the characterised typical parameters in place of the hand-written ones, count_at_threshold counted 70 where 69 was expected and count_below_threshold counted 69 where 68 was expected, so band 2 was taken in both (logic bench, model with the parameters of the model bench at tt_027C_1v80).

## 2. Cause

The cases set the reference so that band 2 fitted 69.3 and 68.5 div periods into the 64-cycle count window, and expected the whole part. A window that holds a fraction of a div period counts the whole number below or the one above, depending on where the first div edge falls after the window opens. The logic counted correctly every time. In a scratch bench of the same cases with the characterised parameters and ten reference start delays 1.25 ns apart, 69.3 periods counted 70 at 3 of the 10 delays and 68.5 periods counted 69 at 6 of them. The hand-written table had placed the window's start where both counts came out low.

## 3. Fix

Each reference now fits exactly 69 and 68 div periods of band 2 at the preset into the window, taken from ring_frequency, so the count is the same at every phase. The checks are unchanged. Note that the model rounds every edge to 1 fs, which can move the ring by up to about 0.6 ps against the reference over one window, so only a div edge that close to a sampling edge could still tip the count.

## 4. Runs

In the same scratch bench, 69 and 68 periods counted 69 and 68 at all ten delays. The logic bench then passed both cases and both slip cases with the characterised parameters (76.961 MHz counts 69 and takes band 2, 78.093 MHz counts 68 and takes band 1) and with the earlier hand-written ones (76.754 and 77.882 MHz, the same counts and bands).
