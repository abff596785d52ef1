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
