# Detector: blind zone too wide for the stretch range

## 1. Failure

The stretch row detection_range asks for a linear range of at least 3.95π at 80 MHz at ss, which allows a
blind zone of at most 156 ps. The detector_range bench reads a blind zone of 766 ps (fb early) and 750 ps
(fb late) at tt, and 1012 and 992 ps at ss, on the schematic. The linear range is 3.755π at tt and 3.676π
at ss.

## 2. Cause

Close to a whole period the lagging edge of one comparison comes just before the leading clock's next
edge. That edge is lost while the flip-flops are held in reset, and the detector then reads it as a lead of
the other clock. The reset waits for the delay cell D on its way in, so that t_rst exceeds D at every
corner, and again on its way out, because rstn rises only once both has fallen and passed the same cell.
In a comparison at tt with fb 20 ps late, rstn falls 396 ps and rises 777 ps after fb, which matches the
blind zone of the sweep. The first estimate counted the reset path of five or six gates alone.

In the blind zone the net charge keeps its sign and falls to about a tenth of the line at tt and a quarter
at ss, because the XOR path still passes one pulse from the lagging flip-flop.

## 3. Fix

None at this revision. A shorter blind zone needs a reset that ends without a second pass through D, for
example a pulse of fixed width started by bothd, with t_rst still above D at every corner. The row is
stretch and gates nothing, and its best figure is reported as unmet.

## 4. Runs

`signoff sim signoff/presample_clock.toml detector_range --corner C --samples 0` at tt and ss on commit
fafef5f, schematic of the detector, pump and bias, vctl held at each corner's 640 MHz lock point. The reset
times come from one comparison of the same fixture at tt with the detector's up, dn, both, bothd and rstn
saved, run outside the benches.
