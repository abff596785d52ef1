# Detector bench: band search on another draw of the ring

## 1. Failure

In a mismatch sample the detector bench held vctl at a lock point found for another ring. The fixture's own ring, closed as the MDLL closes it and run at the bench's band and vctl, ran 1.24 to 1.44% slow against the 640 and 320 MHz that the search had placed there, at tt in both samples run.

## 2. Cause

The band and the control voltage came from the band search on ring_free, a reduced deck with five bench drivers ahead of the ring, while the fixture has fifteen. ngspice draws the kit's mismatch numbers device by device in netlist order as it expands the deck, so every device of the searched ring took other numbers than the same device in the fixture. In tt sample 1 the V-to-I's native device drew a delvto of −37.0016 mV in the search deck and −37.7143 mV in the fixture. The searched ring was therefore another die, and the comparisons ran at a vctl set for it. The failure note "Clock_out bench: CPU time over its budget" (section 3) describes the same hazard.

## 3. Fix

The search deck is now built from the fixture's own lines, in their order, up to the clock-tree load.

- The ring is closed with stage 4 on out, as the ring cell ties it in the MDLL, in place of the fixture's drive net.
- A bench driver whose output the closed ring does not take (the trim, enable, preset, pump, ring and inject drivers) is replaced by a cell without ports that takes the same draws, four for each of its transistors, as the clock_out bench does for the detector. The band and reference drivers are kept.
- The loads on fb, refb and sel are the ring bench's stand-ins for the detector and divider. They follow the clock-tree load, so their draws come after every number of the ring, the buffer and the load. Their own transistors draw other numbers than the fixture's detector and divider, which only load the ring.

The search itself, its trials, curve points, time steps and stop times are unchanged, so it runs the same transients as before (ten a sample in the runs below). It runs in a pipe-mode ngspice process, which then makes one check run a reference at the chosen band and vctl (the lock point) on the same closed ring. Each check counts two periods with a curve point's time step and ends once a ring at 0.9 of the target has given its edges.

Each sample prints, for every reference, the curve's frequency at the lock point (searched_ring_mhz), the check run's frequency (fixture_ring_mhz) and the second against the first (ring_agreement_pct). The search deck and the fixture session also print the delvto of the ring's first transistor and of the clock buffer's last, which bound the shared draws, and the bench stops if any of them differ. A unit test checks that the device lines of the search deck follow the fixture's in order, and another runs both decks in a mismatch sample of the kit. The second test also shows that one driver's draws fewer ahead of the ring changes both probes.

## 4. Runs

The runs are `signoff sim signoff/presample_clock.toml detector --corner tt_027C_1v80 --samples 2 --out build/detbench/tt` with the detector extracted, before at commit d557a47 and after at commit e76ac4b. Before the change the bench printed no ring frequencies. For those rows the fixture's ring was run afterwards on a closed copy of the whole fixture, with every device in its place, stage 4 on out, and the pump and injection off, at the band and vctl that the bench had used. The same copy was run at the new lock points to check the search deck's loads.

The table below gives the ring frequencies at every lock point.

| Sample | Reference | Commit | Band | vctl (V) | Searched (MHz) | Check run (MHz) | Agreement (%) | Whole fixture closed (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1 | 80 MHz | before | 2 | 1.16981 | 640.000 | not run | not run | 632.075 (−1.238%) |
| 1 | 40 MHz | before | 7 | 0.96783 | 320.000 | not run | not run | 315.992 (−1.252%) |
| 2 | 80 MHz | before | 2 | 1.11544 | 640.000 | not run | not run | 631.625 (−1.309%) |
| 2 | 40 MHz | before | 7 | 0.91610 | 320.000 | not run | not run | 315.380 (−1.444%) |
| 1 | 80 MHz | after | 1 | 0.94087 | 640.000 | 640.865 | +0.135 | 640.915 |
| 1 | 40 MHz | after | 7 | 0.98178 | 320.000 | 319.978 | −0.007 | 319.995 |
| 2 | 80 MHz | after | 2 | 1.14159 | 640.000 | 639.694 | −0.048 | 639.684 |
| 2 | 40 MHz | after | 7 | 0.93194 | 320.000 | 320.056 | +0.018 | 320.005 |

The check runs agree with the searched frequency within 0.135%, and with the whole fixture closed within 0.016%. On the fixture's numbers band 2 runs at 656.2 MHz at the preset in sample 1, under the search's 660 MHz, so the 80 MHz reference moved to band 1.

At 0.94 V in band 1 the injection share at 640 MHz of sample 1 fell from 0.559 to 0.403, so the worst injection_pct at tt fell from 51.02 to 40.33%. The trimmed errors stay within 6.4 ps.

The next table gives the bench's figures a sample. The before run was made twice, once at a machine load under 1 and once at a load of 5 to 7, with the same figures but for cpu_s. The after run was made at a load of 6 to 7.

| Sample | cpu_s before (s) | cpu_s after (s) | injection_pct before | injection_pct after | trimmed_error_ps 80 MHz before, after | trimmed_error_ps 40 MHz before, after |
|---|---|---|---|---|---|---|
| 1 | 73.06, 94.68 | 92.88 | 55.86 | 40.33 | 4.7491, 6.3718 | 0.32776, 0.014395 |
| 2 | 97.17, 118.6 | 107.2 | 51.02 | 50.32 | 4.733, 4.9707 | 2.5328, 1.8767 |

The machine's load moves cpu_s by more than the change. The two search forms were therefore also timed back to back from one script on copies of both samples' decks. On the wall clock of its single-threaded ngspice process, the old search took 6.6 to 8.8 s a sample, the new one 8.6 to 9.6 s, and its two check runs a further 1.4 to 1.6 s. With ring_free's three load gates in place of the ring bench's stand-ins, on the same draws, the search took 1.4 s less in one pair of runs and put vctl 0.7 and 0.5 mV lower in sample 1, about 0.05% in frequency by the curve's slope. The stand-ins were kept, because they agree with the whole fixture within 0.016%.
