# Ring: the pulse-width guard timed the injected edge

## 1. Failure

At 640 MHz only a share β of 0.21 to 0.50 of a shift of refb reached the mux output n1 over the detector bench's samples, and 0.80 to 0.94 at 320 MHz. The loop's step response rang, and a trim at the detector reached the injected edge reduced by β (0.45 ps a code at 80 MHz against 2.94 ps at 40 MHz, detector bench, tt, no mismatch, schematic).

## 2. Cause

guard was n4 inverted by a 1 µm / 0.5 µm inverter that drove the two 12 µm guard gates of the mux branches, about 45 fF. It rose about 200 ps after n4 fell, while n4 falls only one stage before fb and refb. At lock the mux output therefore fell when guard rose, which the ring times, and not when refb rose.

## 3. Fix

guard is now n2 inverted through three skewed inverters (3/0.42, 1/4 and 16/2 µm of pfet and nfet), each of which favours the edge that raises guard. It rises about 120 ps after n2 falls and is high 281 to 326 ps before refb at lock at 640 MHz. The dummy loads that balance the first inverter's input moved from n2 to n4 and grew to 3/0.42 µm on every other stage output, replicas included. Both mux branches are unchanged.

The ring runs faster at a given control voltage than before, because the guard no longer delays every falling edge of the mux output.

## 4. Runs

All runs are schematic runs without mismatch. The fixture runs use the detector bench's opened ring at its lock point and skews of 0 and ±20 ps. The closed runs use the free-running ring of the band characterisation, held at one control voltage.

The results are listed below.

| Run | Corner | Before | After |
|---|---|---|---|
| Fixture, 80 MHz, band 1, 0.931 V, β | tt | 0.29 | 1.03 |
| Fixture, 80 MHz, band 5, 1.251 V, β | ff | | 1.03 |
| Fixture, 40 MHz, band 5, 1.100 V, β | ss | | 1.02 |
| Fixture, 80 MHz, guard high before refb | tt | | 305 ps |
| Fixture, 80 MHz, guard high before refb | ff | | 318 ps |
| Closed, band 0, 1.002 V, guard high before fb | ss | | 290 ps |
| Closed, band 0, preset 1.193 V, frequency | ss | 689.5 MHz | 711.5 MHz |
| Closed, band 7, 0.7 V, frequency | ff | 296.8 MHz | 291.5 MHz |

The detector bench after the change gave the figures below at 80 and 40 MHz (no mismatch, one run a corner). Two mismatch samples a corner gave β of 1.00 to 1.07.

| Corner | β | Guard high before refb | Trim step at the mux output |
|---|---|---|---|
| tt | 1.034, 1.007 | 301, 753 ps | 1.75, 3.31 ps |
| ss | 1.056, 1.015 | 281, 712 ps | 1.87, 3.66 ps |
| ff | 1.022, 1.019 | 326, 820 ps | 1.70, 3.95 ps |

The ring bench still meets its rows at every corner, as listed below (no mismatch).

| Corner | tuning_low | tuning_high | band_overlap | Largest step over reach |
|---|---|---|---|---|
| tt | 223.5 MHz | 929.0 MHz | 67.5% | 0.41 |
| ss | 181.7 MHz | 725.7 MHz | 50.3% | 0.58 |
| ff | 291.6 MHz | 1284.4 MHz | 78.6% | 0.34 |

Band 0 runs at 712.4 MHz at the preset at ss.

The guard is high earlier than before, so it holds an early reference for a shorter time. With the reference a quarter output cycle early in the fixture, the ring's own pulse still reached stage 3 (out) at full swing or close to it. The pulses are listed below, as width at half the supply and peak as a share of the supply.

| Run | Corner | Mux output n1 | Stage 3 output out |
|---|---|---|---|
| 80 MHz, skew +390 ps | tt | 345 ps, 0.86 | 308 ps, 0.96 |
| 80 MHz, skew +390 ps | ss | 382 ps, 0.91 | 357 ps, 1.00 |
| 40 MHz, skew +781 ps | ss | 639 ps, 0.84 | 557 ps, 0.89 |

At 40 MHz and ss the pulse narrows by about 40 ps a stage, so it is expected to reach fb about 480 ps wide. The margin at ss stays about 30 ps short of one starved edge (310 ps). With the early edge now injected in full, the divider's count clear erases the first edge after it, which the note on the divider clear describes.

The two-core sign-off run of commit e533793, the last before the change (`.ci/run` on a clean clone, schematic, guard from n4 through the 1/0.5 µm inverter, count cleared on both), gave the figures below at tt (27 °C, 1.8 V), each from the bench named in its row.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Lock error, cycles 88 to 103 | 6.4 ps | ≤ 50 ps | loop |
| Output edges per reference cycle | 8 in each of 16 | 8 | loop |
| Reference spur at 640 MHz | −44.4 dBc | ≤ −32 dBc | loop |
| Power of the analog blocks at 640 MHz | 3.51 mW | ≤ 12 mW | loop |
| Locked control voltage, band | 0.934 V, band 1 | 0.7 to 1.25 V | loop |
| Tuning range over all bands | 227 to 889 MHz | 320 to 640 MHz covered | ring |
| Least band overlap | 65% | ≥ 10% | ring |
| Output duty cycle, 10 mismatch samples, 320 and 640 MHz | 47.7 to 52.1% | 45 to 55% | clock_out |
| Static phase error after trim, 10 samples, 40 and 80 MHz | 0.0 to 14.2 ps | ≤ 20 ps | detector |
| Static phase error before trim, same runs | 0.8 to 33.7 ps | reported | detector |

In the transistor loop at tt the acquisition is now monotone, from −335 ps to −10 ps by cycle 49 at about 0.88 a cycle, where the first-order loop with weak injection rang. The quarter-cycle early step that follows loses lock through the divider's count clear.

## 5. Later change

The guard from n2 let a quarter-cycle early pulse die with the injected one at ff, so it was taken from n4 through a faster taper, which gave β at 640 MHz of 0.897 at tt, 0.881 at ss and 0.984 at ff. With mismatch that guard put the static phase error after trim over 20 ps, so the guard is back to n4 through the weak inverter, with β of 0.21 to 0.50 at 640 MHz. The note on the early pulse at ff gives the runs of both.

## 6. Detector bench with the guard from n2, all figures

These figures stood in the datasheet's detector section until the injection window replaced the guard. The detector bench was run once at each corner without mismatch (`signoff sim signoff/presample_clock.toml detector --samples 0`, schematic), outside the CI run, after the guard moved to n2. β is one less the slope of the mux output's delay after refb against the skew, the guard's lead is the time by which the guard rises ahead of refb at lock, and the margins are D − t_on and t_rst − 30 ps − D. Each cell gives the 80 MHz and 40 MHz figures in that order.

| Figure | tt 27 °C 1.8 V | ss 125 °C 1.71 V | ff −40 °C 1.89 V |
|---|---|---|---|
| Band | 2, 7 | 0, 4 | 4, 7 |
| Injection share β | 1.034, 1.007 | 1.056, 1.015 | 1.022, 1.019 |
| Guard's lead on refb | 301, 753 ps | 281, 712 ps | 326, 820 ps |
| Error before trim | 6.8, 9.6 ps | 0.0, 2.2 ps | 0.2, 56.3 ps |
| Error after trim | 0.2, 2.9 ps | 3.7, 2.2 ps | 0.2, 1.0 ps |
| Trim step at the mux output | 1.75, 3.31 ps | 1.87, 3.66 ps | 1.70, 3.95 ps |
| Trim range less error before trim | 47.4, 92.9 ps | 57.8, 111.2 ps | 52.4, 66.2 ps |
| D, both channels | 208 ps | 290 to 291 ps | 159 to 160 ps |
| t_rst | 408 to 411 ps | 552 to 555 ps | 319 to 328 ps |
| t_on | 145 to 149 ps | 197 to 200 ps | 105 to 110 ps |
| D − t_on, least | 58 ps | 90 ps | 49 ps |
| t_rst − 30 ps − D, least | 170 ps | 231 ps | 129 ps |
| CPU time of the run | 118 s | 101 s | 177 s |

Two mismatch samples at each corner (`--samples 2`, of which five ran the earlier set of six skews) gave an injection share of 100.0 to 101.9%, errors after trim of 0.1 to 10.4 ps, errors before trim of 0.1 to 42.9 ps, a trim range at least 29.1 ps beyond the error before trim, D − t_on of at least 36.4 ps and t_rst − 30 ps − D of at least 134 ps. At ff the 40 MHz reference locked with 55 ps of detector error, so that run needed a further fixture run for skews around lock. The CPU times were taken with up to eight workers sharing the machine.

## 7. Ring bench with the guard from n4 through the weak inverter

The ring bench timed the last guard in free running, one `signoff sim` run a corner (schematic, no mismatch, the runs that commit 526b9f4 entered in the datasheet beside the drift margin), as the worst over its 8 bands and 9 control voltages, in ps and in stage delays (a tenth of the output period). The release margin runs from the guard's rise to the mux output's fall. The lead is the time by which the guard's rise comes ahead of the fb rise that the mux passes, negative where the guard rises later and so times the mux output.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Guard release margin | 124.3 ps, 1.01 | 173.3 ps, 1.12 | 80.38 ps, 0.884 |
| Guard lead over fb | −81.9 ps, −0.728 | −93.49 ps, −0.655 | −82.07 ps, −0.982 |

The guard rose after the fb edge at every corner in free running, so the release margin held little more than the mux's own fall delay. The ring bench after its first cut for CPU time gave the same guard times within 0.1 ps.
