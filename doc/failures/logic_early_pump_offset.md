# Logic bench: an early pump offset ends in NO_BAND

## 1. Failure

With the model's injection and pump-time tables, the logic bench's trim_out_of_range case missed. A pump offset of +100 ps, which holds the reference early at the balance point, left the loop at 80 MHz in band 1 with 208 ps of error and vctl at 1.255 V, and the logic ended in NO_BAND after the ACQUIRE time-out, where the case expects TRIM_FAIL with the trim at an end of its range. The loop never reported a lock. The same offset with the other sign (−100 ps, reference late), now run beside it as trim_out_of_range_late, ends in TRIM_FAIL at code −32 with −39 ps left. Every other case passed, so the bench printed failures = 1.

## 2. Cause

At 640 MHz the guard passes under a tenth of an early skew, and the pump's net time jumps to about |e| + 320 ps beyond 100 ps of error (failure note on the model's step response). A loop that must settle with the reference early therefore has almost no proportional path from the injection, and the integrating pump alone makes it ring without settling. ACQUIRE never sees 64 clean cycles and times out after 512 cycles, and the architecture sends that time-out to NO_BAND. The earlier model injected an early reference almost in full, which hid this.

## 3. Fix

None in the logic or the case. The logic follows its state table, and the case stays as written, listed as a miss (logic_bench in signoff/pending). The miss follows the injection share at 640 MHz (DR-14), whose three guards are recorded in the note on the pulse-width guard.

## 4. Runs

Logic bench (`signoff sim signoff/presample_clock.toml logic --corner tt_027C_1v80 --samples 0`) on commit 5524aac with the parameters of `make logic-params` from the model bench at tt: failures = 1 (trim_out_of_range: state 6, band 1, trim 0, 207.55 ps, 1.255 V), unknown_outputs = 0. The model's branch had run the case with −100 ps alone, which passed, and with offsets of +60 to +80 ps, which ended in TRIM_FAIL.

## 5. Later change

With the injection window in place of the guard, the model's tables inject an early reference in full. The logic bench on commit d93da61, with the typical parameters that `make logic-params` wrote from the model bench at commit 1469518, ended trim_out_of_range in TRIM_FAIL at code 31 with 50.9 ps left and trim_out_of_range_late at code −32 with −43.8 ps left, and printed failures = 0 over 33 cases.
