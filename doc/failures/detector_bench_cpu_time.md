# Detector bench: CPU time of trial lock searches

## 1. Failure

The first form of the detector bench ran every trial lock point as its own transient of six reference cycles. Two trials at a 38 MHz reference took 184 s of one core, so a lock search, a six-step trim search and the band search at both reference frequencies would have needed about 14 minutes a sample. A second form steered one long transient through the ngspice shared library and searched the lock point cycle by cycle. It needed about 50 minutes a sample, used two cores, and its secant steps did not settle, because the net charge of consecutive comparisons at almost the same vctl scatters more than a step of a few microvolts moves it.

## 2. Cause

Every trial repeated the ring's start, the hand-over and the first comparison, and a search that needs many comparisons at a 5 ps step is long for the whole MDLL at any speed.

## 3. Fix

Net charge, detector error and mux error are linear in vctl over a few millivolts around the lock point, and the trim code moves the lock point linearly. The bench therefore measures one transient a reference frequency with vctl held on three plateaus (two voltages 12 mV apart, then the second with trim code 16) and takes the lock point, the trim step and the errors from those three comparisons. The arbiter's balance point comes from a short deck of the detector and pump alone with seven skewed comparisons. The successive approximation of the trim code is then run on those figures exactly as the logic decides its bits.

## 4. Runs

The 184 s figure comes from `benches/detector.py --ref-mhz 38` at tt, 27 C, schematic, on an early netlist with stand-ins for the divider and the charge pump.

## 5. Later

The plateau form still needed about 10 reference cycles of the whole MDLL a frequency and sample, which CI on two cores could not afford. It was replaced by single ring edges placed on the ring opened after stage 3, described in ci_time_two_cores.md.
