# Logic bench: four misses on the restamped parameters

## 1. Failure

After the model's detector was made to lock at the fixture's own lock point, with its charge delivered D/2 after the later edge and its tables taken at the loop's band and vctl, `make logic-params` restamped tests/cases/model_params_tt.svh (commit ebc7e44) and `make logic` judged 4 of its 33 cases as misses. The same 4 missed on the branch that brought those model changes. On the parameters before them the bench passed all 33 cases.

| Case | Seen |
|---|---|
| lock_80mhz | locked in band 2, trim −5, error −1.75 ps; the bench expects band 1 |
| lock_60mhz | locked in band 4, trim −1, error −2.04 ps; the bench expects band 3 |
| phase_jump_relock | locked before the 5 ns jump, 1 restart where 2 are expected |
| sticky_loss_of_lock | STATUS 59 before and after both writes, so the loss-of-lock bit was never set |

## 2. Cause

The two lock cases end in a band one slower than the bench expects. The bench takes the floor of the nominal count at the preset, and band 2 counts 68.3 of 64 cycles at the tt preset by the ring table, 0.7 under the threshold of 69. A count that close to the threshold is decided by the phase of the count window against the ring, which moves with any change of the model's timing ahead of the count, so the expectation does not hold within one count of the threshold. Which of the changed parameters moved the phase was not traced.

After the 5 ns reference jump the logic flagged no loss of lock, and the sticky flag case follows from that. Why the wide flag did not rise after the jump on the new detector model is not yet found.

## 3. Fix

Not yet made. The row logic_bench and the planted band-compare fault stay in the open items until the bench's band expectation allows for the count's phase within one count of the threshold and the phase jump's missing loss of lock is found.
