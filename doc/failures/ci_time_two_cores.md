# Sign-off run: over the CI time limit on two cores

## 1. Failure

The whole sign-off run took about 68 minutes on the 8 cores of the design machine, and CI, which has 2 cores, stopped it at its limit of 7200 s before it ended.

## 2. Cause

Three habits of the benches multiplied the CPU time.

- Every control-voltage or band point was set by `alterparam` and `reset`, which expands the whole netlist again, 1.2 to 1.5 s a point with the kit's models under signoff's ngspice settings. The ring bench paid it 72 times a corner and the duty bench about 12 times a sample, and both ran longer transients than their figures need.
- The detector bench ran the whole MDLL with a free-running ring for ten reference cycles at a 5 ps step, once a plateau set and a reference frequency, in every one of its 30 mismatch samples. One sample at tt had not finished after 9 minutes.
- Band search and control-voltage search ran the whole MDLL, 485 transistors, where only the ring and the input gates of its next stages set the frequency.

## 3. Fix

- Band, control voltage and trim change by `alter` on plain sources, which costs no new netlist.
- The detector bench drives the ring opened after stage 3 (`ring_open`) with single ring edges placed against the reference, so it simulates only the few edges that each comparison needs. A sample takes about 100 s. The fixture is described in the datasheet's verification section.
- Band and voltage search for the detector and loop benches run on the ring with the input gates of the detector and divider and the real clock buffer (`ring_free` in scripts/mdllbench.py). It agrees with the whole MDLL within 0.3% at tt and runs seven times faster. The ring bench keeps the real detector and divider as its load, because its figures are rows.
- ngspice uses KLU, about 20% faster on the MDLL than its default solver, with the same edge times within 0.05 ps on the detector fixture.

## 4. Runs

Times are CPU seconds at tt, 27 C, 1.8 V on the design machine, schematic, which was shared with other runs, so the same run varied by up to 50% over the day: the ring with its next stages' input gates 1.7 s a point against 10 s for the whole MDLL; the detector bench 90 to 130 s a sample, where the old form had not finished one sample in 9 minutes; the ring bench 450 to 500 s a corner against 630 to 840 s; the duty bench 39 to 46 s a sample against 125 to 134 s.

`.ci/run` on a clean clone limited to two cores of the design machine (commit e533793) then took 5417 s. That is under CI's 7200 s but over the plan's 60 minutes and the 30 minute aim, so the item stays open as ci_time in signoff/pending. The three 104-cycle loop runs take most of what is left.
