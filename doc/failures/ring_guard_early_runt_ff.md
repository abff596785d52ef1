# Ring: the guard from n2 let a quarter-cycle early pulse die at ff

## 1. Failure

With the guard taken from n2 (see the note on the guard that timed the injected edge) and the divider's clear on rising fb, the transistor loop locked at tt and ss but lost lock after its quarter-cycle early step at ff. In the step cycle fb rose for the seventh time at 700.849 ns, fell at 701.571 ns, and then made no edge until 709.088 ns, after refb had fallen. The ring's own eighth pulse and the injected edge had both died, the detector compared refb with the seventh edge (−1169 ps), and vctl ran to 1.869 V with the loop held 531 ps off (loop bench, ff, −40 C, 1.89 V, schematic).

## 2. Cause

The guard's three unstarved inverters are fast at ff against the starved stages, whose delay at lock is always a tenth of the output period. From n2 the guard rose about 2.3 stage delays after the mux output, so a reference 2.5 stage delays early at 640 MHz was passed at once, and the ring's own pulse ahead of it was only 2.5 stage delays wide. Through four starved stages with slow edges that pulse died.

## 3. Fix

The guard is taken from n4, three starved stage delays after the mux output rises, through a faster skewed taper (4/0.42, 1/6 and 24/2 um of pfet and nfet). An early reference is then held until the ring's pulse is three stage delays wide at every corner. The balancing dummies moved from n4 to n2 and grew to 4/0.42 um. The cost is the margin before the compared edge, which the unstarved taper eats at tt and ss. β at 640 MHz fell from 1.02 to 1.06 to 0.897 at tt and 0.881 at ss, short of the 0.9 of the own row injection, which is listed. A guard delay made of starved stages, which would track the ring at every corner, is the next step.

## 4. Runs

All runs are schematic runs without mismatch, at the guard from n4 through the fast taper unless stated.

| Run | tt | ss | ff |
|---|---|---|---|
| Loop, lock error, last 16 cycles | 1.14 ps | 9.07 ps | 2.47 ps |
| Loop, spur | −49.2 dBc | −52.5 dBc | −53.4 dBc |
| Loop, fewest and most edges a cycle from the hand-over | 8, 8 | 8, 8 | 8, 8 |
| Loop with the guard from n2, lock error | 9.63 ps | 8.23 ps | 531 ps |
| Detector bench, injection_pct (the smaller of 320 and 640 MHz) | 89.65% | 88.14% | 98.40% |
| Detector bench, guard high before refb at 640 MHz | 44 ps | 30 ps | 83 ps |

The loop with the earlier guard from n4 through the weak inverter was run at the same revision for comparison and also held lock at every corner, with β of 0.21 to 0.50. With the fast taper the power at tt was 3.77 mW.

The transistor loop was run at each step of the guard and divider changes, once at each corner without mismatch (loop bench, schematic, outside the CI run but for the first row). The table below gives the lock error, the largest over the last 16 cycles.

| Guard, divider clear | tt | ss | ff |
|---|---|---|---|
| n4 through the weak inverter, clear on both (sign-off run of commit e533793) | 6.4 ps | ≤ 10.5 ps | ≤ 10.5 ps |
| n2 through the skewed taper, clear on both | lost after the step | lost after the step | lost after the step |
| n2 through the skewed taper, clear on rising fb | 9.63 ps | 8.23 ps | 531 ps, lost after the step |
| n4 through the weak inverter, clear on rising fb | 6.26 ps | 10.08 ps | 8.85 ps |
| n4 through the fast taper, clear on rising fb | 1.14 ps | 9.07 ps | 2.47 ps |

The note "Divider: the count clear erases the first edge after an early injection" gives the trajectories of the clear's steps.

## 5. Later change

The sign-off run with the fast taper (.ci/run on a clean clone, commit a7be16f, with the divider's count hold, schematic, 10 mismatch samples a corner) gave the same loop figures within 0.1 ps, and a static phase error after trim of up to 25.6 ps at tt, 23.3 ps at ss and 19.9 ps at ff, against the 20 ps of static_phase_error, which the guard through the weak inverter had met (0.0 to 18.5 ps). In the worst samples mismatch put the arbiter's balance 18 to 30 ps off and the mux output a further 29 to 48 ps from the detector's view, and the trim, which nulls the arbiter, left both. The same run measured injection_pct of 88.1 to 96.8% at tt, 88.1 to 91.6% at ss and 97.5 to 100.4% at ff. Two ff samples stopped on the injection share's skews, which the detector bench now mends with a second further fixture run. The guard is back to n4 through the 1/0.5 um inverter, so the rows met before hold, and β at 640 MHz is again 0.21 to 0.50 with the own row injection open. This is the third guard tried; a guard delay built from starved stages remains the next step.

## 6. Detector bench with the guard from n4 through the fast taper

These figures stood in the datasheet's detector section until the injection window replaced the guard. The detector bench was run once at each corner without mismatch, with the divider's clear on rising fb but before its count hold (schematic, outside the CI run). Each cell gives the 80 MHz and 40 MHz figures in that order.

| Figure | tt 27 °C 1.8 V | ss 125 °C 1.71 V | ff −40 °C 1.89 V |
|---|---|---|---|
| Band | 1, 7 | 0, 4 | 4, 7 |
| Injection share β | 0.897, 1.004 | 0.881, 0.992 | 0.984, 1.023 |
| Guard's lead on refb | 44, 197 ps | 30, 166 ps | 83, 230 ps |
| Error before trim | 2.9, 9.3 ps | 0.6, 1.7 ps | 0.7, 56.0 ps |
| Error after trim | 0.2, 2.8 ps | 3.7, 1.7 ps | 0.7, 0.8 ps |
| Trim step at the mux output | 1.52, 3.25 ps | 1.57, 3.54 ps | 1.65, 3.94 ps |
| Trim range less error before trim | 44.2, 91.5 ps | 48.0, 108.1 ps | 50.5, 66.2 ps |
| CPU time of the run | 126 s | 113 s | 174 s |
