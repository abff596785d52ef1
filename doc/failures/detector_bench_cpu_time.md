# Detector bench: CPU time of separate trial runs

## 1. Failure

The first form of the detector bench ran every trial lock point as its own transient of six reference cycles, several trials to one ngspice process, with the band search and the first vctl guess in further processes. Two trials at a 38 MHz reference took 184 s of one core. A lock search, a six-step trim search and the band search at both reference frequencies would have needed about 14 minutes a sample, against a target of about 4 minutes.

## 2. Cause

Each trial repeated the start of the ring, the hand-over and the first comparison, which is more than half of its length. Each process also loaded the kit again.

## 3. Fix

The bench now keeps one transient for each reference frequency and steers it between reference cycles through the ngspice shared library. vctl, the band and the trim code are changed with `alter` on a falling reference edge, one cycle is left to settle, and the next comparison is measured. The band search and the first guess run in the same transient before the hand-over.

The shared library needs three settings that the batch program does not:
- `.options klu`, because the library defaults to the sparse solver, which did not reach 3 ns of this circuit in 90 s;
- the kit's compatibility mode in a start-up file in the working folder at initialisation, because the same `set` given as a command left the run several times slower;
- large steps of the pinned vctl split into 10 mV steps, because a 255 mV step stalled the time step.

Note that `reset` discards every `alter` made before it, and that a `stop` set below the time of a paused transient is ignored, which lets the run go on to its final time. The bench therefore never restarts the transient.

## 4. Runs

The separate-trial figures come from `benches/detector.py --ref-mhz 38` at tt, 27 C, schematic, on an early netlist with stand-ins for the divider and the charge pump. The shared library is the stock ngspice build, which runs this circuit about three times slower than the build that the `ngspice` command starts in a design session.
