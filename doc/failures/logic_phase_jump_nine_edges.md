# Logic bench: nine output edges while locked after the phase jump

## 1. Failure

With the characterised typical parameters, phase_jump_relock missed. The loop lost lock, restarted and locked again, but the ring model's edge assertion failed 3 times, with 9 output edges between injections in reference cycles 753 to 755 while lock was still asserted (logic bench, model with the parameters of the model bench at tt_027C_1v80). The hand-written parameters gave no assertion failure.

## 2. Cause

The reference steps 5 ns late at cycle 750. The comparison of that cycle gives a 5.2 ns down pulse, vctl falls from 0.934 to 0.894 V, and the ring's compared edge then comes 229 ps and 416 ps after the reference in the next two cycles. The model divider clears its count on both, T_RST_S (543 ps) after the later compared edge, as the transistor divider clears on every comparison. The ring's first falling fb edge after the injection comes at the later of the reference plus half a ring period and the ring's own edge plus 0.6 of a half period. At 640 MHz it therefore comes before the clear whenever the ring is more than about 238 ps late. In cycle 752 it came 58 ps before the clear, the clear erased that counted edge, and sel rose one fb edge late. Each following comparison was then made against a later edge (errors of 2.1, 3.7 and 5.0 ns), until 4 cycles of wide and the two-flip-flop synchroniser dropped lock at cycle 757.

This is the fault of the transistor divider described in the note on the count clear and an early reference, which the characterised T_RST_S now brings into the model. With the hand-written T_RST_S of 200 ps the clear always came before the first falling edge. The logic and the model behave as the circuit does, and the case expects 8 edges in every locked cycle, which a correct divider gives.

## 3. Fix

None in the logic, the model or the case. The case stays as it is and is listed as a miss until the divider's count clear can no longer erase the first falling fb edge after an injection. A scratch copy of the model, whose divider kept a count of 1 where fb had already fallen at the clear, passed the case with no assertion failure. That change is not committed, because it describes a divider that has not been designed.

## 4. Runs

Logic bench with the characterised typical parameters (`signoff sim signoff/presample_clock.toml logic --corner tt_027C_1v80`): failures = 1, phase_jump_relock the only miss, with 3 assertion failures. The scratch copy with the changed divider gave failures = 0, and failures = 1 (count_at_threshold) with the planted band-compare fault applied as well.
