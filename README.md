# presample-clock

presample-clock is a multiplying delay-locked loop (MDLL) on SKY130 that makes the sampling clock of a
time-interleaved SAR converter. It multiplies a 40 to 80 MHz reference by 8 and drives 320 to 640 MHz
into the converter's clock tree, modelled as 0.5 pF, from 1.8 V (±5%) between −40 and 125 °C.

A five-stage current-starved ring runs at eight times the reference. Once every reference cycle its
first stage, a 2:1 multiplexer, passes the reference edge in place of the ring's own eighth edge, so the
ring's jitter is cleared every cycle. The detector is a two-flip-flop phase-frequency detector with two
XOR gates, two matched delay cells D and two AND gates, so the charge pump sees the true phase difference
with no dead zone and no blind zone. A cascoded pump integrates the difference on a MIM capacitor that
sets the ring's starving current.

```
 ref_in ─► ring: stages 4,5 replica ─ refb ─┬─────────────► stage 1 = mux(refb, fb, sel)
                                            │                 4 starved inverters, band[2:0]
                                            ▼                  │ fb            │ out
             detector: gating, 2 DFF PFD, 2 XOR, 2 delay D,  ◄─┘               ▼
             2 AND, arbiter, window flag, pump switches         clock_buffer ─► clk_out (0.5 pF)
               │ isrc/isnk        │ both  ▲ sel
               ▼                  ▼       │
 charge_pump (replica of the ring's      divider ÷8 ─► div
   V-to-I, band-scaled mirror, cascodes,
   trim DAC, unity-gain buffer) ─► vctl ─► ring; loop_filter (MIM, preset)
 bias (beta multiplier with start-up) ─► charge_pump
```

## Results

The detector, with its delay cells and pump switches, is drawn (layout/detector.py, figure in
doc/plots/detector_layout.png) and passes DRC in both of the kit's decks and LVS. The figures
below come from one whole run of `.ci/run` on a clean clone of commit 6a7250a with an empty HOME
on six of the design machine's cores (taskset -c 2-7), at the corners tt 27 °C 1.8 V, ss 125 °C 1.71 V and
ff −40 °C 1.89 V, with 10 mismatch samples where the row asks for them. Transistor rows are on
the detector extracted (Magic, capacitance only) with every other block as its schematic with
junction areas and estimated wire loads. The model rows come from the real-number model on
parameters characterised from the same netlists at the same corner. The schematic column gives
the sign-off run of commit 215b6f6, before the detector was drawn, with a 2.8 pF loop capacitor
and the model's bandwidth read from a single +10 ps step.

| Figure | Limit | Extracted detector | Schematic | Bench | Status |
|---|---|---|---|---|---|
| Dead zone of the drawn detector with its pump, every corner | ≤ 1.5 ps | 0 ps | 0 ps | pfd | met |
| Lock error, last 16 cycles, tt | ≤ 50 ps | 9.80 ps | 6.28 ps | loop | met |
| Lock error, last 16 cycles, every corner | ≤ 50 ps | 9.80 to 26.26 ps | 6.28 to 10.08 ps | loop | met |
| Output edges per reference cycle, last 16 cycles | 8 | 8 in every cycle | 8 | loop | met |
| Output edges in every cycle from the hand-over, step cycle included | 8 | 8 | 8 | loop | met |
| Reference spur at 640 MHz | ≤ −32 dBc | −45.7 to −34.0 dBc | −53.9 to −38.8 dBc | loop | met |
| Power at 640 MHz, tt | ≤ 12 mW | 3.69 mW | 3.58 mW | loop | met |
| Step response, model against transistors | ≤ 20% | 5.38 to 10.99% | 5.75 to 8.82% | loop | met |
| Lowest frequency over the bands | ≤ 320 MHz | 184.4 to 296.8 MHz | 184.8 to 297.3 MHz | ring | met |
| Highest frequency over the bands | ≥ 640 MHz | 699 to 1193 MHz | 701 to 1197 MHz | ring | met |
| Least overlap of adjacent bands | ≥ 10% | 48.7 to 77.3% | 48.5 to 77.1% | ring | met |
| Output duty cycle, 30 samples, 320 and 640 MHz | 45 to 55% | 47.5 to 52.3% | 47.9 to 51.8% | clock_out | met |
| Static phase error after trim, 30 samples, 40 and 80 MHz | ≤ 20 ps | 0.07 to 18.95 ps | 0.30 to 19.96 ps | detector | met |
| Static phase error before trim, same runs | reported | 0.60 to 78.3 ps | 0.07 to 51.4 ps | detector | reported |
| Injection share, 30 samples | ≥ 90% | 22.3 to 80.1% | 12.1 to 69.3% | detector | open |
| Linear detection range at 80 MHz, ss (stretch) | ≥ 3.95π | 3.45π | 3.68π | detector_range | not met |
| Pump up and down match over the window | ≤ 5% | 1.97 to 2.59% | 1.97 to 2.59% | pump | met |
| Buffer offset over the window | ≤ 10 mV | 1.98 to 2.79 mV | 1.99 to 2.79 mV | pump | met |
| Random jitter, 10 kHz to 40 MHz, tt, estimate | ≤ 8 ps | 2.37 ps | 2.34 ps | model | met |
| Reference over loop bandwidth, 320 MHz | 15 to 60 | 17.20 to 21.40 | 15.9 to 22.2 | model | met |
| Reference over loop bandwidth, 640 MHz | 15 to 60 | 9.73 at tt, 12.8 at ff, not read at ss | 9.7 and 11.0 at tt and ff | model | open |
| Cold start, slower of 40 and 80 MHz (stretch) | ≤ 20 µs | 14.72 to 14.80 µs | 14.7 to 14.8 µs | model | met |
| Band search misses, 40 to 80 MHz and the no-band references | 0 | 0 at tt, 2 at ss, 5 at ff | 0 at tt, 5 at ff | model | open |
| Losses of lock in the temperature ramps | 0 | 0 at tt, 2 at ss, 3 at ff | 0 at tt, 3 at ff | model | open |
| Logic bench failures, 32 cases | 0 | 0 | 1 of 31 judged | logic | met |
| Unknown outputs after reset | 0 | 0 | 0 | logic | met |
| Slack and routing of the logic's flow | see specification | flow not built | flow not built | logic_flow | open |

The drawn cell is 84.5 by 66.2 µm (5,635 µm² as signoff measures it), and Magic puts 6 to 20 fF
of wiring on its nets (datasheet section 2.1). The wiring slows the detector: at tt without
mismatch D rose from 208 to 293 ps, the reset from 397 to 709 ps and the switch turn-on from 144
to 229 ps (detector bench, schematic against extracted, commit 1f4172e), and the blind zone at
ss grew from 992 to 1012 ps on the schematic to 1722 to 1730 ps. The lock error and spur moved
with it, within their limits. The first drawing, in one pair of rows, doubled every delay, and
the second left the arbiter's halves unequal, which put a trimmed error at 36.7 ps; both are
recorded in doc/failures/detector_layout_wiring.md.

With the detector extracted, the model's response to a +10 ps step no longer settled at the
step, because the extracted detector's gain and the injection share both bend within a few
picoseconds of the lock point, so the model bench now reads the bandwidth from the mean of a
+2 ps and a −2 ps step. Near lock the extracted detector pumps about 1.4 times the charge of
the 2e that the loop capacitor was sized for, which put the 320 MHz bandwidth at Tref/14.8 at
ff, so the capacitor went from 2.8 to 3.2 pF (doc/failures/model_bandwidth_extracted.md).

Since that drawing the benches were cut to fit CI on two cores. The loop runs at a maximum
step of 1/100 of the output period, which moved no figure at tt by more than 0.1 ps, 0.2 dB or
0.1 point against 1/200, with its step at cycle 52 where ff's trajectory has settled
(datasheet section 7.1). Every trim bit of the pump is one device of the bit's width, so the
pump holds 76 transistors where it held 171, with its step and range within 4% of before
(section 6.6). The ring and clock_out benches load the ring with the input gates of the
detector and divider in place of the whole cells, and the band searches, ring runs and the
pump's staircase run no longer than their figures need (doc/failures). The logic bench now
judges all 32 of its cases, where it stopped after 31, and its parameter file carries the
commit, netlists and a digest of the sources it came from.

The logic rows come from the logic bench in Icarus around the real-number model, on
parameters that the model bench characterised at tt_027C_1v80 with the detector extracted
(Magic, capacitance only) and every other block as its schematic, written by
`make logic-params` at commit 8ac3336.

The run took 2310 s on six cores and ended SIGNOFF PASS for signoff/detector.toml and SIGNOFF
OPEN with exit 0 for signoff/presample_clock.toml, every failing row being in signoff/pending.
A second run of `.ci/run` on another clean clone of the same commit, with an empty HOME and
limited to two cores (taskset -c 0,1), ran at the same time on the other two cores and
took 7107 s (118 minutes) with exit 0, the benches' own CPU adding up to 13,958 s. That is over the 75 minutes that CI on two cores must stay under, so ci_time stays open in signoff/pending. For its first 38 minutes that run shared the machine's memory and caches with the six-core run, and its three loops took 1460 to 1936 s of CPU against 1295 to 1817 s in the six-core run. The table below gives each bench's own CPU seconds (cpu_s) in the six-core run,
against its budget. The machine ran ten jobs on eight cores during that run, and the same
deck's CPU time varied by up to 40% with the load while the benches were cut.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| loop, a corner (characterisation for the model included) | 700 s | 1617 s (309 s) | 1295 s (265 s) | 1817 s (282 s) |
| detector, a sample | 60 s | 102 to 169 s | 124 to 184 s | 170 to 219 s |
| clock_out, a sample | 25 s | 25.7 to 31.5 s | 20.3 to 27.9 s | 37.9 to 45.6 s |
| ring, a corner | 150 s | 86.9 s | 77.9 s | 107.4 s |
| model, a corner | 250 s | 374 s | 259 s | 334 s |
| pump, a corner | rest, 600 s in all | 19.1 s | 24.5 s | 22.1 s |
| pfd, a corner | rest | 75.5 s | 74.7 s | 75.5 s |
| detector_range | rest | | 78.1 s | |
| logic | rest | 62.1 s | | |

In the two-core run the same benches took: loop 1766, 1461 and 1936 s at tt, ss and ff,
detector 122 to 176, 119 to 211 and 209 to 289 s a sample, clock_out 23.4 to 43.7, 22.4 to 42.2
and 36.9 to 65.8 s a sample, ring 103, 82 and 132 s, model 457, 362 and 392 s, pump 22, 19 and
20 s, pfd 81, 81 and 83 s, detector_range 110 s and logic 62 s. Its 118 minutes are within two
minutes of CI's limit of 120.

The benches add up to 12,200 s in the six-core run, against 19,888 s in the run of commit
0ab45cb and the 6,450 s of the budgets. The rest takes 432 s of its 600 s, and the ring is within its budget. The loop,
detector, clock_out and model benches are over theirs, and are listed under bench_cpu in
signoff/pending with their reasons. signoff/pending lists every open row and part with its
reason, and doc/datasheet.rst and doc/crossings.rst give the design, the runs and the
crossings in more detail.

## Commands

On a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice 45, Icarus and `signoff` on the path), the
transistor loop at the typical corner, with its lock-transient plot in doc/plots/lock_transient.png:

    python3 -m pip install -r requirements.txt && make loop

The make targets are listed below. Those that run one bench run it at the typical corner.

| Target | Runs |
|---|---|
| `make test` | the tests of the project's measurement code |
| `make loop` | the transistor loop at 640 MHz, and its lock-transient plot |
| `make loop-320` | the transistor loop at 320 MHz (40 MHz reference), and its plot |
| `make ring` | the ring bench, and the tuning curves in doc/plots/tuning_curves.png |
| `make clock-out` | the duty cycle at the clock-tree load |
| `make detector` | static phase error, trim and injection share |
| `make layout` | the detector's layout, build/gds/detector.gds, from layout/detector.py |
| `make layout-plot` | the same, and its figure in doc/plots/detector_layout.png |
| `make pfd` | the dead zone of the drawn detector with its pump |
| `make detector-range` | the detector's linear range over ±2π at 80 MHz |
| `make pump` | pump current match and buffer offset |
| `make model` | the block characterisation and the real-number model runs |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make logic-params` | the model bench at tt, stamped with its commit, netlists and a digest of its sources into the logic bench's parameter file (about 6 minutes) |
| `make noise` | the random jitter estimate, and doc/plots/phase_noise.png |
| `make signoff` | the whole check, `signoff run signoff/presample_clock.toml` |
| `make crossings` | each block's short bench at the crossings of the specification's ranges (benches/crossings.toml) |
| `make behavioural` | the loop with behavioural stand-ins (a design aid, never a sign-off row) |

The divider_clear bench has no make target, and runs with
`signoff sim signoff/presample_clock.toml divider_clear --corner tt_027C_1v80`.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. CI builds
the detector's layout after the tests and runs `signoff run` on each configuration in signoff/:
signoff/detector.toml, the drawn detector's DRC, LVS, extraction, dead zone and planted layout fault,
and signoff/presample_clock.toml, every other row with the detector extracted. The last line of each
run is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
which lists every row not yet met and every part of the specification not yet built, each with its
reason. CI prints that list.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and mdll.spice, the top level |
| layout/ | the detector's drawing script and its figure script |
| benches/ | the sign-off benches (ring, clock_out, detector, divider_clear, pump, model, loop, logic, pfd, detector_range), the clock driver, the crossing corners and the behavioural stand-ins |
| rtl/ | mdll_ctrl, its Gray counter of div edges and its synchroniser |
| model/ | the real-number block models, the run harness and the noise budget |
| tb/ | the logic's self-checking bench and reset test |
| scripts/ | deck runner, stimulus, characterisation, measurement code, loop and band figures, plots |
| signoff/ | configuration, locked limits (exact copies), open items |
| doc/ | datasheet, design review table, design failure notes, plots |
| tests/ | tests of the measurement code, test cases and planted faults |
| .ci/ | the CI script |

Python packages used by the benches and tests are in requirements.txt (numpy, pytest, matplotlib, klayout).
