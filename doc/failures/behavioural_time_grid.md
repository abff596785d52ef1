# Behavioural loop: dead zone from the time grid

## 1. Failure

The behavioural loop settles to a constant error of about one time step instead of zero. At a 2 ps maximum step it holds −1.1 ps before the phase step and −1.0 ps after it. At 3 ps it holds −2.7 ps and −2.0 ps, and the arbiter stand-in reports the reference first while the measured error says the ring is first.

## 2. Cause

The adc_bridge models place each digital event at the first time point after the analog crossing. The detector therefore sees both compared edges quantised to the time grid, and an error smaller than about one step gives equal UP and DN pulses. The error printed by the deck is interpolated from the analog waveforms and shows the residue.

## 3. Fix

None in the stand-ins. The 2 ps step costs 137 s of CPU time for the 104 cycles, against the two-minute budget of the run, so the deck uses 3 ps (100 to 112 s). Lock errors from this deck below about 3 ps are an artefact of the grid and say nothing about the loop. The decay factor is taken from cycles whose error is several steps wide.
