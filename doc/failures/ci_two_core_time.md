# CI on two cores: 140 minutes against 120

## 1. Failure

`.ci/run` on a clean clone of commit 07be492 with an empty HOME under `taskset -c 0,1` (run ci2) exited 0 after 8393 s. CI has 120 minutes, and the plan holds it under 75 on two cores (architecture, section 5). The last two-core run before the injection window, of commit 42a9680, took 4458 s.

| Part of run ci2 | Wall time |
|---|---|
| tests, layout, the drawn detector's configuration | about 260 s |
| spec check of the main configuration | 6126 s |
| faults check of the main configuration | 2005 s |

## 2. Cause

The benches' own CPU added up to about 12,400 s against the plan's 6,450 s, and the faults check reruns the pump and model benches at every corner.

| Bench | Budget | Run ci2 | Run of 42a9680 |
|---|---|---|---|
| loop, three corners | 2100 s | 4339 s | 2635 s |
| detector, 30 samples | 1800 s | 4179 s | 3519 s |
| model, three corners | 750 s | 1993 s | 839 s |
| clock_out, 30 samples | 750 s | 786 s | about 850 s |
| ring, three corners | 450 s | 346 s | 247 s |
| the rest | 600 s | 719 s | 525 s |

The loop grew with the late step and the model's characterisation at its own band and vctl (263 to 383 s a corner), the model bench with its characterisation at both 320 and 640 MHz (502 to 629 s a corner), and the detector bench with the search on the fixture's own draw order. The planted model fault reruns the whole model bench at three corners, which is most of the faults check's 2005 s.

## 3. Fix

Not yet made. The model and loop benches come first, because the model's cost counts twice through its fault, and the detector bench after them (its own note, "Detector bench: CPU time of trial lock searches"). No row, corner, sample count or check is cut to make the time. ci_time, bench_cpu and detector_cpu stay in the open items with these figures.
