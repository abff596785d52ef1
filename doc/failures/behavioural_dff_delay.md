# Behavioural loop: flip-flop output delay

## 1. Failure

The first closed-loop run of the behavioural stand-ins (mdll_behavioural.sp, 2 ps maximum step) never locked. The detector error swung between −6 ns and +6 ns from cycle to cycle, and vctl climbed from 1.03 V to 1.11 V in the first 80 ns. sel rose about 1 ns after the falling fb edge that should have raised it, which is after the ring's compared edge had already passed the mux.

## 2. Cause

The XSPICE d_dff model adds its rise_delay and fall_delay (1 ns by default) to clk_delay. The models set clk_delay, set_delay and reset_delay only, so every flip-flop in the divider and the detector was 1 ns slow.

## 3. Fix

Both flip-flop models now set rise_delay and fall_delay to 1 ps, with clk_delay, set_delay and reset_delay at 19 ps. After the fix the same deck locks. A 90 ns run of it shows sel rising 42 ps after the eighth falling fb edge, and a first pumped comparison in cycle 4 with e = −372 ps that lowers vctl by 3.4 mV.
