# Detector: blind zone too wide for the stretch range

## 1. Failure

The stretch row detection_range asks for a linear range of at least 3.95π at 80 MHz at ss, which allows a
blind zone of at most 156 ps each side. The detector_range bench reads a blind zone of about 0.75 ns at tt
and about 1 ns at ss on the schematic, so the linear range is 3.76π at tt and 3.68π at ss.

## 2. Cause

Close to a whole period the lagging edge of one comparison comes just before the leading clock's next
edge. That edge is lost while the flip-flops are held in reset, and the detector then reads it as a lead of
the other clock. The reset path waits one delay cell D after both, so that the reset outlasts D at every
corner, and the reset is released only once both has fallen and passed the same cell again. The
flip-flops are therefore blind for roughly twice D and the gates around it after every comparison, not for
the single reset path of five or six gates that the first estimate counted. This is a reading of the
schematic and of the sweep's charges, and the reset pulse itself was not probed.

In the blind zone the net charge does not change sign. It falls to about a tenth of the line, because the
XOR path still passes one pulse of about D from the lagging flip-flop.

## 3. Fix

None at this revision. A shorter blind zone needs a reset that is released without waiting for D a second
time, for example a pulse of fixed width from the first delay cell, while keeping t_rst above D at every
corner. The row is stretch and gates nothing, and the figure is reported as unmet.

## 4. Runs

`signoff sim signoff/presample_clock.toml detector_range --corner C --samples 0`, schematic of the
detector, pump and bias, vctl held at each corner's 640 MHz lock point. The figures are in the report of
the commit that adds this note.
