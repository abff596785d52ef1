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

The two lock cases end in a band one slower than the bench expected. The bench took the floor of the nominal count at the preset, and band 2 runs 68.29 div cycles in the 64-cycle window at 80 MHz by the tt ring table (band 4 runs 68.30 at 60 MHz), 0.71 under the threshold of 69. A count reads the whole cycles that fall in its window, so it reads the floor of the nominal cycles or one more, as the ring's phase at the window's start decides, and that phase moves with any change of the model's timing ahead of the count. Both cases read 69 and kept the slower band, which the logic's rule asks for. The expectation was wrong within one count of the threshold; the logic was not.

After the 5 ns reference jump the error at the detector peaked at 275 ps, three comparisons after the jump (144, 256, 275, 255, 194, 143 ps from the first comparison after it; scratch run of the bench's jump case printing each comparison, model parameters of commit ebc7e44). The wide flag's lock window in these parameters is 525 ps, the drawn detector's (the open item lock_window), so no comparison after the jump was wide and the logic never lost lock. With the window set to the plan's 150 ps in a scratch copy of the parameters and nothing else changed, four comparisons in a row were wide (256 to 194 ps), loss of lock was set, and phase_jump_relock passed with 2 restarts. On the earlier parameters the charge reached the ring at the reset, later, and the error after the jump grew past 525 ps, which is why the case passed before. sticky_loss_of_lock reads the flag that this case sets, so it misses with it.

## 3. Fix

The lock cases now accept the band that the counts give when every count reads low or every count reads one high, and in the same check require that each count the search read is the floor of its band's nominal cycles or one more, that the band kept passed its count and that the next slower band, where counted, did not. Each case prints the counts it read beside the nominal cycles. On the restamped parameters both pass (band 2 read 69 of 68.29 at 80 MHz, band 4 read 69 of 68.30 at 60 MHz; make logic).

phase_jump_relock and sticky_loss_of_lock stay in as listed misses: the stimulus and the expectation are unchanged, and they wait for the lock window of the fast drawn detector. The row logic_bench and the planted band-compare fault stay in the open items until then.
