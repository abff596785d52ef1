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

`.ci/run` on a clean clone limited to two cores of the design machine (commit e533793) then took 5417 s. That is under CI's 7200 s but over the plan's 60 minutes and the 30 minute aim, so the item stays open as ci_time in signoff/pending. The three 104-cycle loop runs and the detector bench's 30 samples take most of what is left.

In that run the loop's 104 reference cycles at tt took 115 s of ngspice analysis time for the first 10 cycles and 1868 s in all (ngspice `rusage`), with the three loop runs sharing the two cores. With a core to itself on the design machine, a loop took 1252 s at ss and 1473 s at ff. Two of the three loop runs passed the 30 minutes at which the specification's two-run form would replace the whole transistor run, and that form needs the model, so the case is listed with the CI time.

## 5. With the detector drawn

The drawn detector's wiring and the 30 mismatch samples of the detector and clock_out benches brought the benches of one run to 19,888 s of CPU (run of commit 0ab45cb on 8 cores), and a two-core run of commit ba065f6 was stopped unfinished after 119 minutes.

Where the CPU went, read from each bench's own accounting at tt:

- The loop's time goes into the steps that the edges of the ring, divider and detector force. A maximum step of 1/100 of the output period wrote a third fewer points than 1/200 but saved 5% of the analysis time. The loop also runs the model's whole characterisation, 265 to 309 s a corner.
- 95 of the pump's 171 transistors were static trim units, and removing them from a copy of the loop deck cut its first 10 cycles from 74 to 59 s.
- The ring and clock_out benches simulated the whole divider or the whole extracted detector, where only their input gates load the ring.
- The pump bench ran one operating point for every code and band, a few seconds each.
- The logic bench stopped after 31 of its 32 cases, which hid its real length.

The fixes are in the notes of each bench (ring, clock_out, detector, model, pump and the rest) and in the trim DAC's geometry note. The loop keeps 104 cycles, because ff's trajectory needs them (datasheet section 7.1), and runs at 1/100 of the output period.

The clean-clone runs of commit 6a7250a, both with an empty HOME and started together on the design machine, gave:

| Run | Wall time | Bench CPU | Exit |
|---|---|---|---|
| taskset -c 2-7 (six cores) | 2310 s | 12,200 s | 0, SIGNOFF OPEN |
| taskset -c 0,1 (two cores) | 7107 s | 13,958 s | 0, SIGNOFF OPEN |

The two-core run shared the machine with the six-core run for its first 38 minutes, and its loops took 1460 to 1936 s of CPU each against 1295 to 1817 s in the six-core run. At 118 minutes it is inside CI's 120 by less than two minutes and over the 75 minutes the plan holds CI to on two cores, so ci_time stays open. The loop, detector, clock_out and model benches are over their budgets (bench_cpu in signoff/pending), and the loop's closed run and the detector's comparisons, whose time goes into the steps the edges force, are where the rest of the time must come from.

## 6. Truncation error factor in the loop

A third attempt went after the loop's closed run, whose steps the edges set. The closed run now sets ngspice's truncation error factor (trtol) to 14 in place of 7. At the three corners no loop figure moved by more than 0.8 ps, 0.3 dB or 0.3 point, and the run wrote 14 to 27% fewer time points, close to the 83,200 that the maximum step alone sets (datasheet section 7.1). The detector's comparisons and the model's injection fixture were tried the same way and kept at 7, because the guard margin, the injection share and the 320 MHz bandwidth moved by more than the figures' own spread (datasheet section 7.2). CI also runs one sign-off job a core in place of one more, since the loops now start first.

The clean-clone runs of commit ae95f47, with an empty HOME, gave:

| Run | Wall time | Bench CPU | Loop, a corner | Detector, 30 samples | Exit |
|---|---|---|---|---|---|
| taskset -c 0,1 (two cores) | 4962 s | 9,521 s | 795 to 1286 s | 4,284 s | 0, SIGNOFF OPEN |
| taskset -c 2-7 (six cores) | 2398 s | 9,868 s | 891 to 1200 s | 4,124 s | 0, SIGNOFF OPEN |

The two runs started together, and a flow run of the logic shared cores 2 to 7 with the six-core run for most of its time. Every figure of the two runs is the same, and equal to the run of commit 6a7250a but for the loop's (datasheet section 7.1). The two-core run took 83 minutes against 118, inside CI's 120 and over the 75 minutes that CI on two cores must stay under, so ci_time stays open.

After three attempts the detector bench is the largest cost, 4,284 of 9,521 s, with the loop's three runs next at 3,042 s. A run on two cores takes about half the benches' CPU plus 3 minutes, so 75 minutes need the bench CPU under about 8,600 s with the logic's flow and the planted faults added, and 60 minutes under about 6,800 s. The detector's comparisons, which hold their time points at 7 for the guard's figures, and the loop's characterisation for the model, 193 to 326 s a corner, are where the rest must come from. The detector's comparisons can go to 14 only once the guard margin and the injection share hold there within their spread, which the guard's open work (guard_window) would have to show with the same comparison.

Commit 42a9680 then added the logic's flow (about 170 s of CPU) and a planted pump fault (about 45 s). Its clean-clone runs, with an empty HOME, gave:

| Run | Wall time | Bench CPU | Loop, a corner | Detector, 30 samples | Exit |
|---|---|---|---|---|---|
| taskset -c 0,1 (two cores) | 4458 s | 8,622 s | 679 to 1089 s | 3,519 s | 0, SIGNOFF OPEN |
| taskset -c 2-7 (six cores) | 1751 s | 8,611 s | 785 to 1033 s | 3,555 s | 0, SIGNOFF OPEN |

The six-core run overlapped the two-core run's first 10 minutes, and nothing else shared the machine but a 320 MHz loop run on one core for 26 minutes. The two-core run took 74.3 minutes, under the 75 by 0.7 minutes. The same benches took 9,521 s of CPU at ae95f47 on a busier machine, so the margin is within the spread that load gives, and ci_time stays open with both figures, as does the aim of 60 minutes.

In the six-core run the benches took the CPU times below, 8,611 s in all against 12,200 s for commit 6a7250a and the 6,450 s of the benches' budgets.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, a corner (characterisation for the model included) | 926 s (232 s) | 785 s (181 s) | 1033 s (226 s) |
| detector, a sample | 105 to 120 s | 77 to 113 s | 127 to 159 s |
| clock_out, a sample | 19.7 to 27.2 s | 19.7 to 24.9 s | 27.9 to 31.5 s |
| ring, a corner | 84 s | 71 s | 99 s |
| model, a corner | 324 s | 216 s | 252 s |
| pump, a corner | 16 s | 16 s | 17 s |
| pfd, a corner | 70 s | 70 s | 67 s |
| detector_range | | 55 s | |
| logic | 44 s | | |
| logic_flow | 175 s | | |
