# Sign-off run: over the CI time limit on two cores

## 1. Failure

The whole sign-off run took about 68 minutes on the 8 cores of the design machine, and CI, which has 2 cores, stopped it at its limit of 7200 s before it ended.

## 2. Cause

Three habits of the benches multiplied the CPU time.

- Every control-voltage or band point was set by `alterparam` and `reset`, which parses and expands the whole netlist again, about 4 s a point with the kit's models. The ring bench paid it 72 times a corner and the duty bench about 12 times a sample.
- The detector bench ran the whole MDLL with a free-running ring for ten reference cycles at a 5 ps step, once a plateau set and a reference frequency, in every one of its 30 mismatch samples. One sample at tt had not finished after 9 minutes.
- Band search and control-voltage search ran the whole MDLL, 485 transistors, where only the ring and the input gates of its next stages set the frequency.

## 3. Fix

- Band, control voltage and trim change by `alter` on plain sources, which costs no new netlist.
- The detector bench drives the ring opened after stage 3 (`ring_open`) with single ring edges placed against the reference, so it simulates only the few edges that each comparison needs. A sample takes about 100 s. The fixture is described in the datasheet's verification section.
- Band and voltage search for the detector bench run on the ring with the input gates of the detector and divider and the real clock buffer (`ring_free` in scripts/mdllbench.py). It agrees with the whole MDLL within 0.3% at tt and runs seven times faster. The loop bench keeps the whole MDLL for its search.
- ngspice uses KLU, about 20% faster on the MDLL than its default solver, with the same edge times within 0.05 ps on the detector fixture.

## 4. Runs

Times are CPU seconds at tt, 27 C, 1.8 V on the design machine, schematic: a free-running MDLL point 20 s before and 10 s after the change to `alter`; the ring with its next stages' input gates 1.7 s a point; the detector bench 100 s a sample, where the old form had not finished one sample in 9 minutes.
