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

## 6. Single-edge fixture over its CPU aim

The single-edge fixture took 95 to 205 s of CPU a sample in the sign-off run of commit 786d3b4, 4350 s over its 30 samples, against an aim of 60 s a sample.

ngspice's own accounting (`rusage all` in copies of that run's decks of tt sample 1, schematic, one thread) showed where it went. Every fixture deck spent 3.2 to 4.3 s expanding the netlist with the kit's mismatch models, and the deck was expanded again for each reference frequency and each further run, 3 to 5 times a sample. Every deck also ran two operating points for the trim current, although the further runs discard it. The band characterisation ran 14 ring transients of about 1.9 s each, of which four repeated a run already made, because the chosen band at the preset ran once in the search, once more as the search's last run and once more as the curve's top point. The sign-off run's log gives the same frequency to six digits for all three. The comparisons themselves take about 560 time points each at 8 to 11 ms a point, 10300 to 14600 points a sample, and that is most of what is left.

The fixture is now expanded once a sample and kept in one ngspice process in pipe mode (scripts/spicesession.py). Band, vctl and the three stimuli change by alter for both references and the further runs. The further runs run no operating point, and the trim current takes its code 0 current from the transient's first point, which equals the separate operating point to 13 digits in that run's logs. The band search runs the chosen band at the preset again only for code 0, and the curve's point at the preset takes the search's frequency. The number of comparisons, their stimuli, the time step and the ring runs' lengths are unchanged.

Stopping each ring run once its three rising edges are in was tried and withdrawn. A pause by `stop when time` adds a breakpoint, and a pause by `stop after` with `resume` also moved the steps, so the frequencies moved by up to 1e-4.

The runs below are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2` at commit 911a1a6, schematic, on the design machine with up to eight workers sharing it. The table compares each sample with the same sample of the sign-off run of commit 786d3b4.

| Corner, sample | CPU before | CPU after | Largest change of a printed figure |
|---|---|---|---|
| tt, 1 | 140.7 s | 126.9 s | none |
| tt, 2 | 130.6 s | 115.5 s | none |
| ss, 1 | 124.3 s | 119.0 s | 0.33 ps (on_margin_ps), beta 0.0008 |
| ss, 2 | 131.4 s | 116.1 s | none |
| ff, 1 | 169.5 s | 177.6 s | none |
| ff, 2 | 192.8 s | 191.2 s | 0.16 ps (arbiter_balance_ps), beta 0.0001 |

Four samples printed the same figures to every digit. In ss sample 1 the 40 MHz transient, and in ff sample 2 the 80 MHz transient, wrote a few time points more or fewer than the separate decks (4870 against 4877, 4708 against 4707). The cause was not isolated. The process's earlier analyses and its first operating point at trim code 16 are the only differences. A 40 MHz run of tt sample 1 as the first run of a new process gave the separate deck's 5441 rows exactly.

The CPU time of one job varied by up to 40% with the machine's load. The same 40 MHz fixture deck took 72 s of CPU in one run and 55 s of transient analysis in the next. The old and the new bench started together at tt without mismatch printed 167.9 and 168.6 s, so the cut of about 15 to 30 s a sample that the removed expansions, operating points and ring runs account for is within that spread. Per sample, the bench now starts 3 ngspice processes where it started 4 to 7, expands the fixture once where it did 2 to 5 times, runs 2 operating points for the trim current where it ran 4 to 10, and runs 10 or 11 ring transients where it ran 14. The aim of 60 s is not met, because the comparisons' transients alone take about 80 to 160 s a sample.

## 7. Extracted detector, where the time goes

With the detector extracted, the bench took 121.2 and 153.8 s of CPU for tt samples 1 and 2 (`signoff sim signoff/presample_clock.toml detector --corner tt_027C_1v80 --samples 2 -j 1` at commit f618f94). Its fixture transients wrote 10,741 and 13,261 time points, and the band characterisation ran 10 ring transients of 6,721 fixed steps in all.

A copy of the first 80 MHz fixture run of sample 1, run with signoff's `.spiceinit` and that sample's header and netlist and ended by `rusage all`, gave the split below.

| Quantity | Value |
|---|---|
| Transistors in the fixture | 766 (detector 196, divider 195, charge pump 171, open ring 120, bench drivers 60, bias, clock buffer and loop filter 24) |
| Circuit equations | 4,257 |
| Accepted and rejected time points | 4,386 and 1,339 |
| Newton iterations | 20,874 |
| Device load | 27.5 s of 39.0 s |
| Matrix factor and solve | 6.3 s |

Every iteration evaluates every transistor, the static ones included, so a comparison costs what the fixture's size and the time points of its edges make it. The time steps stay near 10 ps from the first ring edge of a burst until about 2 ns after the compared edge, and the reference's falling edge and the drop of inject_en take about 120 points more. The same deck took 66 s of transient analysis an hour later under another load of the machine, so CPU seconds of runs made at different times are compared here only as a range.

## 8. Changes tried

Each change below was run outside signoff for design work on that fixture deck, or on the whole bench for tt sample 1 with the same header, netlist and `.spiceinit`, and compared with the runs of section 7.

| Change | Time points or iterations | Largest change of a printed figure | Kept |
|---|---|---|---|
| Device bypass (`option bypass=1`) | device load halved | net charge of one comparison by 0.21 fC, about 3 ps of lock | no |
| reltol 2e-3 | 30% fewer time points | detector_error_ps by 0.97 ps, mux_skew_ps by 1.72 ps and the trim code by one, at 40 MHz | no |
| trtol 14 | 30% fewer time points | a seen skew by 0.47 ps | no |
| Maximum step 2 ns | 1.5% fewer time points, 0.4% fewer iterations | 0.1 ps | no |
| abstol 1e-10 or vntol 1e-5 | 0.4% and 2.4% fewer iterations | not read | no |
| Preset from the fixture's own operating point, by secant on vhold | top-level preset deck left out | preset_v 1.2563 V against 1.2543 V | no |
| One of the seven first skews left out, refitted from the tt runs | one comparison of 8 to 10 | untrimmed_error_ps by 0.64 ps, trim code by one, balance by 8.6 ps where the bracket widens | no |
| Band trials and curve points stopped once their edges are in | 6,721 to 3,639 ring steps a sample | none | yes |

A run with reltol 5e-4 moved mux_skew_ps at 40 MHz by 0.47 ps and detector_error_ps by 0.26 ps, which is the numerical error that the figures carry at the present settings. That run, and the one with a 2 ns maximum step, changed the 80 MHz trim code of sample 1 from −22 to −23 and its trimmed error from 4.75 to 5.40 ps, because the code's last decision lies within 0.01 ps of the arbiter's balance there. The trim code and the trimmed error can therefore move by one code under any change to the time steps.

## 9. Fix

The band search's trial runs stop once a band at 33/32 of the target has given its three rising edges, and each curve point first runs long enough for 0.65 of the target and runs again in full only where that gave no frequency (`short_runs` in scripts/mdllbench.py, which only this bench sets). A run's stop time does not move its fixed steps, so every frequency read is that of the full run, and the bench prints the same figures to every digit. The comparisons keep their number, stimuli and time steps, because the forms of section 8 that saved more than a few percent of their time points moved a printed figure by more than 0.5 ps.

## 10. Runs

The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2 -j 1` with the detector extracted, before at commit f618f94 and after at commit 40ca7b7. At tt and ff the two were started back to back, and the ss run before the change was made about an hour ahead of the one after it. Up to eight other jobs shared the machine.

| Corner, sample | CPU before | CPU after | Fixture time points | Ring steps before, after | Printed figures |
|---|---|---|---|---|---|
| tt, 1 | 142.3 s | 155.6 s | 10,741 | 6,721, 3,639 | identical |
| tt, 2 | 194.4 s | 176.0 s | 13,261 | 6,721, 3,639 | identical |
| ss, 1 | 124.1 s | 128.8 s | 10,424 | 7,317, 4,235 | identical |
| ss, 2 | 140.8 s | 175.6 s | 12,715 | 7,317, 4,235 | identical |
| ff, 1 | 253.5 s | 233.5 s | 15,013 | 6,721, 3,639 | identical |
| ff, 2 | 203.0 s | 270.1 s | 16,379 | 6,721, 3,639 | identical |

The machine's load moved the CPU time of a whole sample by more than the change saves. The characterisation of tt sample 1 alone, run four times in turn from one script outside signoff, took 20.4 and 16.0 s in its old form and 9.9 and 11.3 s in the new one, with the same band codes and curve frequencies, so the change saves about 5 to 10 s a sample.

The 60 s aim is not met. The comparisons take 10,400 to 16,400 time points a sample at about 10 to 16 ms a point under these loads. The forms tried that saved more than a few percent of them moved a printed figure by more than 0.5 ps, or with trtol 14 one comparison's skew by 0.47 ps before any fit. Search B's code (DR-33) comes from the lock point, the jump at the mux and the trim step that the bench already measures, so it adds no simulation.

## 11. Truncation error factor

The loop's closed run went from ngspice's truncation error factor (trtol) of 7 to 14 with its figures within 0.8 ps, 0.3 dB and 0.3 point, and its bench CPU fell by 44 to 46% in runs made under the same load (failure note "Sign-off run: over the CI time limit on two cores", section 7). The detector bench was run the same way with the factor at 3.5, 10 and 14 on samples 1 and 2 of each corner (datasheet section 7.2). At 14 the comparisons wrote 27 to 33% fewer time points, and at 10 about 18% fewer. The factor of 3.5 showed that the figures at 7 carry a spread of their own, because a trim code changed by two and the arbiter's balance by 4.2 ps at ff. At 10 and 14, though, the guard margin at 40 MHz moved by 4.9 and 5.7 ps where 3.5 moved it by 0.2 ps, and at 14 the injection share moved by 4.2 points. Those are the figures of the guard's open work (guard_window), so the bench keeps 7, and its 60 s aim stays unmet.

## 12. Where a sample's time goes

tt sample 1 was run through the bench outside signoff with that sample's header, netlist and `.spiceinit`, at commit 316716a with the detector extracted (run rus_tt1), and ngspice printed `rusage all` after every analysis. Its ngspice processes took 126.6 s of CPU, and the bench's own Python process less than 0.5 s. The table below gives the split.

| Step | Analyses | Time points, accepted and rejected | CPU |
|---|---|---|---|
| Preset deck of the whole MDLL | 1 operating point | | 4.1 s (1.8 s and 1,854 iterations for the operating point) |
| Band search deck, reading and draws | | | 0.7 s |
| Band search, trial bands and curve points | 10 transients | 6,669 and 2,413 | 11.4 s |
| Check runs at the two lock points | 2 transients | 1,208 and 440 | 2.0 s |
| Fixture deck, reading and expansion | | | 2.4 s |
| 80 MHz, trim current and 7 comparisons | 2 operating points, 1 transient | 4,508 and 1,394 | 32.2 s |
| 80 MHz, further run of 2 comparisons | 1 operating point, 1 transient | 1,544 and 514 | 12.0 s |
| 40 MHz, trim current and 7 comparisons | 2 operating points, 1 transient | 5,432 and 1,766 | 41.4 s |
| 40 MHz, further run of 3 comparisons | 1 operating point, 1 transient | 2,560 and 837 | 20.2 s |

The fixture's transients take 103.5 s, 82% of the sample, at about 7.4 ms an accepted time point, and its six operating points take 2.6 s. Device load is 71% of a fixture transient and matrix factor and solve 18% (22.5 and 5.6 of 31.5 s at 80 MHz). A comparison takes about 600 time points at 80 MHz and 780 at 40 MHz, of which the reference's falling edge half a period later takes about 85. Every run adds about 200 points for its idle reference cycle and about 95 after its last charge window. With the preset, the band search and the expansion as they are, the 60 s aim leaves about 37 s for the comparisons, about 5,000 time points at the present cost a point, where they need 12,000 to 14,000.

## 13. Changes tried on the stimulus

The changes below were run on the 80 MHz further run of tt sample 1 (two comparisons, 1,544 time points), replayed as a batch deck with that run's own commands, which repeats the bench's time points exactly. The idle cycle was also run through the whole bench (run after1_tt).

| Change | Time points | Effect on the comparisons | Kept |
|---|---|---|---|
| No idle reference cycle, first charge window from 2 ns | 4,508 to 4,235 in the first 80 MHz run | the first comparison's skew moved from −0.9 to −49.5 ps, because refb's first edge after the operating point comes about 49 ps late, and trim codes moved by one, mux_skew_ps by 1.7 ps and charge_fit_ps from 0.73 to 1.15 ps | no |
| Reference high at the operating point, so that the idle cycle holds only its falling edge | 1,544 to 1,457 | skews by 0.79 and 0.62 ps, net charge by 0.08 fC | no |
| One ring cycle ahead of a further run's first comparison instead of two | 1,544 to 1,374 | that comparison's skew by 0.11 ps and its mux delay after refb by 0.54 ps | no |
| itl4 of 30 instead of 10 | unchanged, 514 rejected | none, because the rejected points come from the truncation error and not from Newton failures | no |
| Run ended with the last charge window | 1,544 to 1,450 | none, every saved value identical up to the new stop | yes |

In the run without the idle cycle the misplaced first comparison also shifted the mean offset that the further runs' skews are placed by, so sample 1's 80 MHz further runs placed the same two skews four times over. A first comparison that misses its placement by more than the slack of the injection share's skews could do the same in the present bench.

## 14. Fix

With `short_runs`, which only the detector bench sets, the fixture ends every transient with its last charge window, half a reference period after the last compared edge, instead of at the next rising reference edge. The reference's falling edge after the last comparison is all that this leaves out. early of the last comparison is then read at the run's end instead of at the next reference edge. It settles about 2 ns after its comparison and holds until the next one, and the comparisons now fail where early is read between 10% and 90% of the supply. The loop bench and the model's characterisation keep the full runs.

## 15. Runs

The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2` with the detector extracted, before at commit 316716a and after at commit 18cce09. At tt the runs before_tt and after_tt were made with `-j 2` about 20 minutes apart. At ss the runs before_ss and after_ss were made with `-j 1` side by side. The load average of the eight cores was 9 to 16 throughout.

| Corner, sample | CPU before | CPU after | Fixture time points before, after | Printed figures |
|---|---|---|---|---|
| tt, 1 | 142.1 s | 127.1 s | 14,044, 13,642 | identical |
| tt, 2 | 137.7 s | 124.6 s | 12,728, 12,328 | identical |
| ss, 1 | 123.4 s | 119.4 s | 13,869, 13,480 | identical |
| ss, 2 | 99.6 s | 96.3 s | 10,757, 10,370 | identical |

Every printed figure of the four samples is the same to every digit. The change saves about 400 time points a sample, 3% of the comparisons, which the ss pair run under the same load shows as 3 to 4 s a sample. Most of the tt pair's cut of 13 to 15 s is the machine's load. The 60 s aim is not met, because the comparisons alone still take about 100 s a sample, and the forms that would cut their time points further change either what a comparison sees or its numerical accuracy.

## 16. First skews, a withdrawn trial

With the first skews at 0, −20, −14, −8, −3, 3 and 20 ps, every reference of the four samples of section 15 needed a further run. Over mismatch the arbiter's balance fell at −7.4 to 20.9 ps, where the skews above 3 ps were 17 ps apart, and lock fell at −31.9 to 31.4 ps, so lock − 20 ps or lock + 20 ps lay beyond the skews in five of the eight. The loop bench, without mismatch, gives lock at −20.0 to −22.0 ps and the balance at −2.4 to −5.0 ps at trim code 0.

A trial placed nine skews in the first run (0, −52, −32, −12, −6, 6, 12, 18 and 38 ps). The 6 ps steps from −12 to 18 ps bracket a balance from about −11 to 15 ps within the 7 ps gap, and the 20 ps steps beyond hold lock ± 20 ps within the 10 ps slack for a lock from about −40 to 25 ps. Both hold for a shift of −2.5 to 0.5 ps between the placed and the seen skew, which the runs below showed as −2.4 to 0.2 ps. The further runs stayed as they were for the samples outside these ranges.

A further run costs its idle reference cycle, its two cycles of ring history and its tail, about 350 time points, which is about 0.6 of a comparison, together with its operating point. Two comparisons more in every first run therefore cost about as much as the further runs that they avoid, and the count of comparisons a sample stays about the same.

## 17. Runs

The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2 -j 2` with the detector extracted, before at commit ff6fa96 (before_tt, before_ss) and after on the same commit with the nine skews (after_tt, after_ss), made one after the other, with a load average of 7 to 11 on the eight cores. Every printed figure of the runs before equals that of the runs of section 15.

| Corner, sample | CPU before | CPU after | Fixture time points before, after | Further runs before, after |
|---|---|---|---|---|
| tt, 1 | 127.2 s | 127.6 s | 13,642, 14,831 | 2, 1 (40 MHz) |
| tt, 2 | 110.8 s | 110.2 s | 12,328, 12,359 | 2, 0 |
| ss, 1 | 130.3 s | 106.0 s | 13,480, 12,599 | 2, 1 (40 MHz) |
| ss, 2 | 109.7 s | 92.8 s | 10,370, 11,002 | 2, 0 |

The further runs fell from 8 to 2, and two of the four samples need none. The one at 40 MHz in tt sample 1 adds lock + 20 ps (lock at 30.8 ps) and fills the balance between 16.0 and 35.6 ps. The one at 40 MHz in ss sample 1 fills the balance between 16.6 and 36.2 ps. The comparisons wrote 50,791 time points in the four samples where they wrote 49,820, so the CPU a sample does not change, and the cut of 17 to 24 s at ss is the machine's load.

The figures move because the fitted points change. The table below gives the largest change of each.

| Figure | Largest change | Where |
|---|---|---|
| trimmed_error_ps (static error) | 5.76 ps, 21.60 to 27.35 ps | tt 1, 40 MHz |
| untrimmed_error_ps | 1.03 ps | tt 2, 40 MHz |
| trim_code | 2 codes | tt 1 at 40 MHz, ss 1 and ss 2 at 80 MHz |
| arbiter_balance_ps | 4.23 ps | tt 1, 40 MHz |
| detector_error_ps | 1.07 ps | ss 2, 80 MHz |
| charge_fit_ps | 0.85 ps, 0.77 to 1.62 ps | ss 1, 40 MHz |
| beta | 0.033, 1.175 to 1.208 | ss 1, 80 MHz |
| injection_pct | 0.9 point | ss 2 |
| select_lead_ps | 17.8 ps, 428.5 to 410.7 ps | tt 1, 40 MHz |
| trim_range_ps | 8.2 ps | tt 2, 40 MHz |
| reset_margin_ps | 8.8 ps | ss 1, 40 MHz |

The balance point is the middle of the two skews where early flips, so it carries up to half their gap, 3.5 ps, of error before and after. In tt sample 1 at 40 MHz the skews bracketed it between 12.4 and 17.7 ps before and between 16.0 and 22.5 ps after, and both hold the same flip between 16.0 and 17.7 ps. The trim search decides against that point, so the trim code and the trimmed error follow it by up to two codes. The linear fit of the net charge now runs over −53 to 37 ps, where the charge bends, so its residual grew by up to 0.85 ps and the lock point moved by up to 1.07 ps. select_lead_ps and the detector timing are read at the first run's comparison nearest lock, which is now another comparison in most samples.

The 60 s aim is not met. The further runs cost little more than the comparisons they hold, so placing the first skews does not cut the bench's CPU. The trial was withdrawn, because it moved the trim's figures for no gain, and the first skews stay at 0, −20, −14, −8, −3, 3 and 20 ps.

## 18. inject_en's fall, withdrawn trials

inject_en falls a quarter period after each compared reference edge, 3.125 ns at 80 MHz and 6.25 ns at 40 MHz. At 40 MHz the comparison's own fine steps end about 3.75 ns after the edge, so the fall opens a fine-step region of its own of about 40 time points a comparison. Two placements of the fall were run through the whole bench, gated on `short_runs` so that the loop bench and the model's characterisation keep their stimulus.

| Placement of inject_en's fall | Runs |
|---|---|
| 3.125 ns after the reference edge at both references, which leaves 80 MHz as it was | before_tt, after_tt, before_ff, after_ff |
| With the reference's falling edge, half a period after the rising one | before_tt, half_tt |

The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2` with the detector extracted, on commit 7452729 before and on that commit with the placement changed after, with `-j 2` except before_ff (`-j 1`). The load average of the eight cores was 0 to 4. The table below gives each sample's fixture time points and CPU time.

| Corner, sample | Before | 3.125 ns | With the reference's fall |
|---|---|---|---|
| tt, 1 | 13,642 (175.5 s) | 13,404 (145.1 s) | 12,953 (181.4 s) |
| tt, 2 | 12,328 (157.7 s) | 12,096 (131.1 s) | 12,360 (173.2 s) |
| ff, 1 | 15,708 (212.1 s) | 15,435 (190.5 s) | not run |
| ff, 2 | 14,922 (183.3 s) | 14,692 (220.8 s) | not run |

The CPU times move with the machine's load by more than the time points do. With the fall at 3.125 ns every 80 MHz figure was the same to every digit, and no trim code moved. At 40 MHz the lock point moved later in all four samples (detector_error_ps by 0.35, 0.19, 0.02 and 0.39 ps), mux_skew_ps moved the other way by up to 0.79 ps (ff sample 2), select_lead_ps by up to 0.58 ps, trim_range_ps by up to 0.53 ps and trimmed_error_ps by up to 0.32 ps. All four moved the same way, so the shift follows the fall's new time and is not the step noise. At 40 MHz the net charge rises by only 0.029 fC a picosecond (tt sample 1), so a change of 0.01 fC in what the fall leaves in the charge window moves lock by 0.34 ps.

With the fall at the reference's falling edge, a replay of tt sample 1's first 80 MHz run gave every comparison after the first 0.008 to 0.025 fC more net charge. In the bench the 80 MHz trim code of tt sample 1 moved from −6 to −7 and its trimmed error from 20.18 to 21.46 ps. In tt sample 2 the 40 MHz further run placed three skews where it had placed two, which cost more than the fall saved, and mux_skew_ps moved by 1.11 ps, detector_error_ps by 0.56 ps and trim_range_ps by 2.31 ps.

Two more placements were replayed on tt sample 1's first runs only, with that run's commands and signoff's `.spiceinit`, which repeated the bench's 4,414 and 5,325 time points. A fall 2.5 ns after the reference edge saved 119 and 222 points at 80 and 40 MHz and moved the lock of a fit over each run alone by 0.07 and 0.33 ps. It was not run through the bench, because in run ci2 (commit 07be492, ten samples a corner) the detector's nodes were still moving up to 2.84 ns after the reference edge at ss. A fall 0.3 ns ahead of the reference's fall saved 49 and 89 points and moved the 80 MHz lock by 0.27 ps.

Both placements were withdrawn, because they save 2 to 5% of the time points and move a printed figure by more than 0.5 ps.

## 19. What remains

In tt sample 1 the further runs take 3,903 of the 13,642 time points, but most of those are their own comparisons. If the further skews were placed in the first run, only the idle cycle, the second cycle of ring history and the operating point would go, about 350 points a run, which is 5% of a sample. A first skew set other than the present one changes the fit's range and the balance point's bracket, and section 17 records moves of up to 5.76 ps from such a change, so that direction was not run again.

The band search's trial runs for the two targets share only band 4's run at the preset, and they run it at fixed steps of 20.8 and 41.7 ps (514.433 and 514.393 MHz in tt sample 1), so neither run can stand for the other. The saving would be one run of 284 steps, about 0.5 s a sample. The preset's operating point takes 1.8 s of the preset deck's 4.1 s (section 12).

No change to the stimulus, the band search or the preset was found that keeps every figure within 0.5 ps and cuts a sample's time points by more than a few percent. The cut of 30% is not met without the numerical options, and the bench is unchanged.

## 20. Truncation error factor with the injection window

Section 11 kept ngspice's factor of 7 because the guard's margin moved at 10 and 14. The guard is gone, so the factor was run again on the present fixture. A trial argument set `option trtol` in the fixture's session only, so the band search and the preset kept their own steps. The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2 -j 2` on commit 7452729 with the detector extracted (tr10_tt, tr10_ff, tr35_ff), compared with before_tt and before_ff of section 18.

| Corner, sample | Time points at 7 | At 10 | At 3.5 |
|---|---|---|---|
| tt, 1 | 13,642 | 11,210 | not run |
| tt, 2 | 12,328 | 10,126 | not run |
| ff, 1 | 15,708 | 13,638 | about 40% more (303 s against 212 s) |
| ff, 2 | 14,922 | 12,224 | about 45% more (267 s against 183 s) |

A factor of 10 writes 13 to 18% fewer time points. The run at 3.5 serves as the reference, and the table below gives the largest distance from it of each figure at ff.

| Figure | 7 against 3.5 | 10 against 3.5 |
|---|---|---|
| arbiter_balance_ps | 0.44 ps | 3.05 ps (80 MHz, sample 1) |
| mux_skew_ps | 2.07 ps | 3.42 ps (40 MHz, sample 2) |
| untrimmed_error_ps | 1.06 ps | 1.74 ps |
| trim_code | none | 2 codes (80 MHz, sample 1) |
| trimmed_error_ps | 0.70 ps | 3.52 ps |
| select_lead_ps | 0.55 ps | 2.15 ps |
| injection_pct | 0.3 point | 0.1 point |

At 7 the figures lie within about 1 ps of the run at 3.5, except the mux skew at 40 MHz, and no trim code moves. At 10 the arbiter's balance, the trim code and the trimmed error move by up to 3.5 ps. At tt, 10 moved the 80 MHz trim code of sample 1 from −6 to −7 (trimmed error 20.18 to 21.83 ps) and the switch's turn-on by 1.17 ps. The fixture's comparisons therefore keep ngspice's factor of 7, and the detector bench's CPU stays over its aim.

## 21. The divider's select path in the fixture

In the fixture the divider never counts to a select. The bench raises inject_en just ahead of a burst's last falling fb edge, and the divider raises sel there from its start flag, not from its count. A replay of tt sample 1 of run before_tt (section 18, detector extracted, divider schematic) ran that sample's four fixture runs with their own commands and signoff's ngspice start-up file, with every divider net saved (run full_tt1). It repeated the bench's 13,642 time points. The table below gives what drives the nets that reach sel in those runs.

| Net | Driven by | In the fixture |
|---|---|---|
| fbn, sckb | xfb from fb, xsk1 | every fb edge, 15 of each a run at 80 MHz |
| selrstn | xsr from both and enb | low while both is high or inject_en is low |
| startn | xstartn from both and bd5 (xbd1 to xbd5) | a pulse of about 0.2 ns at every rise of both |
| flag, flagb | xfl1, xfl2 from inject_en and startn | flagb rises 0.1 ns after both and falls 0.1 ns after inject_en falls |
| alln | xall from qb0, q1 and qb2 | high from the first counted fb edge of a run to its end |
| dsel | xdsel from alln and flagb | the inverse of flagb once alln is high |

The count is held at zero by holdn from inject_en's rise until both, counts to seven on the falling fb edge after the comparison, and is cleared by the pulse on the next burst's first rising fb edge. It never passes state 2 after the first clear, so alln stays high and the counter never reaches sel. At the operating point the counter of tt sample 1 settled in state 2, and its first counted edge raised alln while flagb was still low, which kept dsel high. In ff sample 1 alln was high from the operating point on. sp1, between the two pfets of the sel stage, stays between 1.40 and 2.0 V.

### 21.1 Design

benches/divider_select.spice holds divider_select, the divider's own lines in the divider's order with the elements below left out. Every gate with an input on fb, both or inject_en is kept, so each port sees the divider's load, and so are the select flip-flop, the sel stage and csel. The start flag, the one-shot on both and xall keep dsel and selrstn as they are. The table below lists the left-out elements.

| Elements | Transistors | Reason |
|---|---|---|
| xfd3 to xfd5, xclrn | 12 | the count clear pulse, which reaches only the count |
| xclr, xclrb | 6 | the count clear, which reaches only the count |
| xc1, xc2 | 52 | counter stages 1 and 2, which reach sel only through alln |
| xdv1, xdv2 | 4 | the divided output, which the fixture leaves open |

Four inputs are tied to a rail. xall takes q1 at vss and qb2 at vdd, the cleared count that the divider holds at every select, so alln is still held high by xall. The first counter stage xc0 takes its clear at vss and clearn at vdd and divides fb by two throughout, because it is kept only as a load on fbn. The pending latch (xpd1, xpd2, xfr, xhp1, xhl1, xhl2, xhp2, xfd1, xfd2 and xrel) is kept whole as the load on bd1, fbn and fbr. The cell keeps 121 of the divider's 195 transistors, and the fixture 692 of its 766.

fbn's load cannot be cut. fbn drives the select flip-flop's pass gates from one inverter (0.65 and 1 µm), so every gate on it sets the time of sel's rise. Two smaller cuts were replayed on tt sample 1 against run full_tt1 (runs lean_tt1 and mid_tt1), and the table below gives the largest move of a rising sel edge.

| Cut | Transistors kept | Accepted time points | fbn edges | sel's rising edges |
|---|---|---|---|---|
| Select path, port gates and start flag only | 69 | 12,833 | up to 45 ps early | up to 56 ps early |
| The same with fbr and the pending latch | 95 | 13,082 | up to 16 ps early | up to 20 ps early |
| The same with xc0 (kept) | 121 | 13,174 | within 0.60 ps | within 0.50 ps |

ngspice draws the kit's mismatch numbers device by device in netlist order, so each left-out element keeps its place with a cell that takes its draws. A kit transistor whose instance line holds an expression in braces takes 145 draws, and one with plain numbers takes 4, as counted on a probe transistor behind each gate in a mismatch sample. With the headers of tt and ff sample 1 the kept divider transistors and the pump and bias transistors behind the divider drew the same delvto as in the whole fixture. At its start the fixture checks the cell against the netlist's divider, line by line and draw count by draw count, and stops on any other difference than a net tied to a rail. The unit tests check the draw counts in ngspice.

### 21.2 Replays

The kept cut was replayed against the whole divider on every fixture run of tt sample 1 (runs full_tt1, final_tt1) and ff sample 1 of run before_ff (runs full_ff1, final_ff1). The table below gives the largest difference over every compared edge and comparison.

| Quantity | tt sample 1 | ff sample 1 |
|---|---|---|
| sel edges | 0.50 ps | 1.26 ps |
| fbn edges | 0.60 ps | 1.35 ps |
| fb edges | 0.53 ps | 1.27 ps |
| refb edges | 0.28 ps | 0.67 ps |
| n1 edges | 0.36 ps | 1.13 ps |
| Skew of a comparison | 0.39 ps | 0.62 ps |
| Net charge of a comparison | 0.010 fC | 0.022 fC |
| Mux delay after refb | 0.10 ps | 0.10 ps |
| Captured early | identical | identical |

fb, whose gates the cut keeps, moves as far as sel does, and refb by up to 0.67 ps, because the two decks take other time steps. dsel's first fall in each tt run comes 0.5 to 1.5 ps later. The whole divider starts those runs with alln low, which leaves xdsel's inner node at another level. The select flip-flop is held in reset at that moment and takes dsel at least 250 ps later.

A copy with xc0's own clear and the count clear pulse kept as well (139 transistors, run full0_tt1) moved the comparisons' skews by up to 0.31 ps and the net charge by up to 0.011 fC at tt sample 1, so the step noise is the same with every transistor on fbn and fbr in place.

## 22. Runs

The runs are `signoff sim signoff/presample_clock.toml detector --corner C --samples 2 -j 2` with the detector extracted, after on the select path of commit a0789d6 (after_tt, after_ff) against before_tt and before_ff of section 18. Those were made at commit 7452729, whose detector bench code is the same but for the fixture's divider. The table below gives the fixture's time points and the bench's CPU.

| Corner, sample | Time points before | After | cpu_s before | After |
|---|---|---|---|---|
| tt, 1 | 13,642 | 13,163 | 175.5 s | 113.6 s |
| tt, 2 | 12,328 | 11,982 | 157.7 s | 109.5 s |
| ff, 1 | 15,708 | 14,881 | 212.1 s | 161.3 s |
| ff, 2 | 14,922 | 14,327 | 183.3 s | 142.5 s |

The before and after runs were made at other times under other loads, so cpu_s does not show the change alone. The fixture runs of tt sample 1 and ff sample 1 were therefore replayed one ngspice process at a time, alternating between the whole divider and the select path (runs time_full_1 to time_final_2, perf_full_tt1, perf_final_tt1, timeff_full_1 to timeff_final_2, perf_full_ff1 and perf_final_ff1). The table below gives ngspice's analysis time of each replay in run order.

| Sample | Whole divider | Select path | Newton iterations, whole and select | Accepted time points, whole and select |
|---|---|---|---|---|
| tt, 1 | 126.9, 116.4, 116.7 s | 112.4, 108.5, 108.7 s | 65,055 and 62,877 | 13,642 and 13,174 |
| ff, 1 | 163.6, 133.7, 181.0 s | 113.4, 131.3, 118.9 s | 76,162 and 72,018 | 15,708 and 14,893 |

The same deck took up to 35% longer in one replay than in another, so the saving is known only roughly. Pair by pair the select path took 6.8 to 11.4% less at tt and 1.8 to 34% less at ff. Its time points and Newton iterations are 3.3 to 3.4% fewer at tt and 5.2 to 5.4% fewer at ff in every replay, and the rest of the saving is device load, which the machine's load hides here. The bench itself was also run at tt at commit 0a34f56 (run base_tt) and then on the select path (run after2_tt), one after the other. Every figure but cpu_s repeated those of before_tt and after_tt, and cpu_s was 178.6 and 167.5 s before against 146.6 and 139.2 s after, 17 to 18% less.

No trim code moved, and beta moved by at most 0.002. The figures below moved by more than 0.5 ps, all at 40 MHz.

| Corner, sample | Figure | Before | After |
|---|---|---|---|
| tt, 1 | select_lead_ps | 428.49 | 429.39 |
| ff, 1 | detector_error_ps | 61.063 | 61.619 |
| ff, 1 | mux_skew_ps | −125.38 | −126.57 |
| ff, 1 | untrimmed_error_ps | 64.32 | 64.954 |
| ff, 1 | trim_range_ps | 125.12 | 125.9 |
| ff, 1 | on_margin_ps | 38.954 | 38.308 |
| ff, 2 | mux_skew_ps | −140.83 | −140.28 |
| ff, 2 | trim_range_ps | 131.63 | 130.88 |
| ff, 2 | trim_cover_ps | 60.009 | 59.498 |

Every other figure moved by at most 0.48 ps. In the run at a truncation error factor of 3.5 (section 20), detector_error_ps, mux_skew_ps, untrimmed_error_ps and trim_range_ps of ff sample 1 at 40 MHz lay 1.0 to 2.1 ps from the run at 7, and mux_skew_ps of sample 2 1.04 ps, while on_margin_ps and trim_cover_ps lay within 0.42 ps. A copy that keeps 139 transistors (run full0_ff, ff only) moved select_lead_ps of ff sample 2 at 40 MHz by 0.74 ps and every other figure by at most 0.41 ps. The moves are therefore of the size of the step noise at a factor of 7, but nine of them are over the 0.5 ps that the fixture's earlier changes were held to (sections 18 and 20).

The model bench was run at tt by `make logic-params` on commit 2b766ed (`signoff sim signoff/presample_clock.toml model --corner tt_027C_1v80`, detector extracted) and compared with run base_tt of "Model bench: CPU time over its budget", section 7 (commit 7452729, whose model bench code is the same but for the fixture's divider). skip_shift_640_ps moved from −5.73 to −4.81 ps and skip_bracket_320_ps from 10.6 to 10.1 ps, and every other printed figure by at most 0.22 ps (ref_per_bw_320 from 19.78 to 19.71). In the parameter file the injected edge (inject_shift_s) moved by at most 0.40 ps but at the skews nearest each skip threshold, by 1.80 ps at 632 ps in the lower table and by 0.99 and 3.49 ps at 303 and 308 ps in the upper one. Between the upper table's last two skews the injected edge moves by about 9 ps a picosecond of skew. The net pump time (pump_net_s) moved by up to 1.68 ps, β by up to 0.0008 and the arbiter's balance by 0.12 ps. cpu_s was 614.8 s against 695.3 s, and the fixture took 172.0 and 152.7 s at 320 and 640 MHz against 231.2 and 153.8 s, under other loads. The typical logic parameters were regenerated from this run. The loop bench, which also runs the fixture, was not run.

### 22.1 Status

The select path stays on branch i22-fixture-sel (commit 23134cb) and is not in the product's benches. It saves about a sixth of the detector bench's CPU and about the same share of every other fixture run, which is not enough alone to bring CI on two cores under its 120 minutes, and it moves nine figures by more than the 0.5 ps that earlier fixture changes were held to. The loop bench, the ss corner and the logic bench on its parameter file were not run with it. The placeholder cells that keep the left-out gates' mismatch draws in place tie the fixture to the kit's draw count per device line. The branch's tests check those counts on this machine's ngspice and kit, and a change of either would fail them.
