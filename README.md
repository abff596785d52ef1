# presample-clock

presample-clock is a multiplying delay-locked loop (MDLL) on SKY130 that makes the sampling clock of a
time-interleaved SAR converter. It multiplies a 40 to 80 MHz reference by 8 and drives 320 to 640 MHz
into the converter's clock tree, modelled as 0.5 pF, from 1.8 V (±5%) between −40 and 125 °C.

A five-stage current-starved ring runs at eight times the reference. Once every reference cycle its
first stage, a 2:1 multiplexer, passes the reference edge in place of the ring's own eighth edge, so the
ring's jitter is cleared every cycle. The multiplexer's select comes from an edge-qualified injection
window, a latch that samples sel and a low refb on the rise of stage 3's output and is cleared by stage 2
after the injected edge. The reference branch is therefore selected before refb rises and the injected
edge follows refb in full, and a reference already high at the sample is skipped for that cycle, so an
early reference never cuts the ring's pulse. The detector is a two-flip-flop phase-frequency detector
with two XOR gates, two matched delay cells D and two AND gates, so the charge pump sees the true phase
difference with no dead zone. A cascoded pump integrates the difference on a MIM capacitor that
sets the ring's starving current.

```
 ref_in ─► ring: stages 4,5 replica ─ refb ─┬─────────────► stage 1 = mux(refb, fb), its select
                                            │                 from the injection window (sel, out, n2),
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

The sign-off run of this revision has not been made yet. The column "This revision" gives the
figures of single bench runs, `signoff sim signoff/presample_clock.toml BENCH --corner C`, at the
corners tt 27 °C 1.8 V, ss 125 °C 1.71 V and ff −40 °C 1.89 V: the loop at 80 MHz and the model
bench at the three corners on commit 6ab63e4, the detector bench with 2 mismatch samples at tt
on commit 316716a and at ss on commit ff6fa96 (the same bench), and the logic bench on commit
d93da61. Transistor figures are on the detector extracted (Magic, capacitance only) with every
other block as its schematic with junction areas and estimated wire loads. The model rows come
from the real-number model on parameters characterised from the same netlists at the same
corner, and the logic rows from the logic bench in Icarus around the model, on the parameters
that `make logic-params` wrote from the model bench at tt on commit 1469518.

Rows whose circuit the injection window did not change (pump, dead zone, detection range, routed
logic) give the figures of the last sign-off run, `.ci/run` on a clean clone of commit 42a9680
on six of the design machine's cores, with 10 mismatch samples where the row asks for them.
The slack and routing rows come from its logic_flow bench, which runs mdll_ctrl through the
stock OpenROAD flow on sky130hd and times the routed design with OpenRCX parasitics at the kit's
slow Liberty corner (ss, 100 °C, 1.60 V) and fast one (ff, −40 °C, 1.95 V) with a 5% derate.
The rows marked "from the sign-off run" wait for the run of this revision. The column "Source"
names the run of each figure.

| Figure | Limit | This revision | Source | Status |
|---|---|---|---|---|
| Dead zone of the drawn detector with its pump, every corner | ≤ 1.5 ps | 0 ps | pfd, CI run of 42a9680 | met |
| Lock error, last 16 cycles, tt | ≤ 50 ps | 3.57 ps | loop, 6ab63e4 | met |
| Lock error, last 16 cycles, every corner | ≤ 50 ps | 3.00 to 6.18 ps | loop, 6ab63e4 | met |
| Output edges per reference cycle, last 16 cycles | 8 | 8 in every cycle | loop, 6ab63e4 | met |
| Output edges in every cycle from the hand-over, step cycles included | 8 | 8 | loop, 6ab63e4 | met |
| Reference spur at 640 MHz | ≤ −32 dBc | −52.1 to −41.7 dBc | loop, 6ab63e4 | met |
| Power at 640 MHz, tt | ≤ 12 mW | 3.95 mW | loop, 6ab63e4 | met |
| Step response, model against transistors | ≤ 20% | 17.1% at tt, 39.6% at ss, 9.05% at ff | loop, 6ab63e4 | open at ss |
| Lowest frequency over the bands | ≤ 320 MHz | from the sign-off run | ring | not run |
| Highest frequency over the bands | ≥ 640 MHz | from the sign-off run | ring | not run |
| Least overlap of adjacent bands | ≥ 10% | from the sign-off run | ring | not run |
| Output duty cycle, 30 samples, 320 and 640 MHz | 45 to 55% | from the sign-off run | clock_out | not run |
| Static phase error after trim, 40 and 80 MHz | ≤ 20 ps | 7.15 to 21.6 ps at tt, 9.32 to 32.5 ps at ss, 2 samples each; 30 samples from the sign-off run | detector, 316716a and ff6fa96 | open |
| Static phase error before trim, same runs | reported | 7.95 to 37.3 ps at tt, 4.61 to 27.1 ps at ss | detector, 316716a and ff6fa96 | reported |
| Injection share | ≥ 90% | 101.2 to 104.2%, 2 samples at tt and ss; 30 samples from the sign-off run | detector, 316716a and ff6fa96 | met |
| Simulated ring against the searched ring at lock | ±0.5% | −0.020 to 0.049%, same runs | detector, 316716a and ff6fa96 | met |
| Linear detection range at 80 MHz, ss (stretch) | ≥ 3.95π | 3.45π | detector_range, CI run of 42a9680 | not met |
| Pump up and down match over the window | ≤ 5% | 1.97 to 2.59% | pump, CI run of 42a9680 | met |
| Buffer offset over the window | ≤ 10 mV | 1.98 to 2.79 mV | pump, CI run of 42a9680 | met |
| Random jitter, 10 kHz to 40 MHz, tt, estimate | ≤ 8 ps | 2.59 ps | model, 6ab63e4 | met |
| Reference over loop bandwidth, 320 MHz | 15 to 60 | 18.04 at tt, 28.59 at ff, not read at ss | model, 6ab63e4 | open at ss |
| Reference over loop bandwidth, 640 MHz | 15 to 60 | 21.96, 29.59, 29.12 at tt, ss, ff | model, 6ab63e4 | met |
| Cold start, slower of 40 and 80 MHz (stretch) | ≤ 20 µs | 14.38 to 14.70 µs | model, 6ab63e4 | met |
| Band search misses, 40 to 80 MHz and the no-band references | 0 | 0 at tt and ss, 3 at ff | model, 6ab63e4 | open |
| Losses of lock in the temperature ramps | 0 | 0 at tt and ss, 3 at ff | model, 6ab63e4 | open |
| Logic bench failures, 33 cases | 0 | 0 | logic, d93da61 | met |
| Unknown outputs after reset | 0 | 0 | logic, d93da61 | met |
| Worst setup slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | 0.262 ns | logic_flow, CI run of 42a9680 | met |
| Worst hold slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | 0.071 ns | logic_flow, CI run of 42a9680 | met |
| Routing and antenna violations and unrouted nets | 0 | 0 | logic_flow, CI run of 42a9680 | met |

The injection window injects a refb shift in full at both references, where the level guard gave
22.3 to 80.1% in the CI run of commit 42a9680. The static phase error after trim is open until
the trim's search B, and the 320 MHz bandwidth at ss until its fit reads the response there.
The loop at 40 MHz, the loop with a missing reference and the window bench against early
references have no rows of their own, and the datasheet gives their figures.

The detector, with its delay cells and pump switches, is drawn (layout/detector.py, figure in
doc/plots/detector_layout.png) and passes DRC in both of the kit's decks and LVS. The drawn
cell is 84.5 by 66.2 µm (5,635 µm² as signoff measures it). The routed logic has 781 standard
cells in a die of 118 by 118 µm. In the CI run of commit 42a9680 the planted pump fault (the
sink's cascode ten times too long) and the logic's band-compare fault were both caught.

The datasheet gives the design and each bench's figures, and the crossing runs report gives
the block benches at the crossings of the specification's ranges. Earlier revisions are
recorded in the failure notes (doc/failures/) and in the datasheet's verification section
(section 7), which also covers the benches' accuracy trials and their cuts for CI time.

## Commands

On a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice 45, Icarus, OpenROAD with its flow in `$FLOW_HOME`, Yosys and `signoff` on the path), the
transistor loop at the typical corner, with its lock-transient plot in doc/plots/lock_transient.png:

    python3 -m pip install -r requirements.txt && make loop

Every target that simulates the detector draws its layout first, and again whenever
layout/detector.py or cells/detector.spice is newer than build/gds/detector.gds.

The make targets are listed below. Those that run one bench run it at the typical corner.

| Target | Runs |
|---|---|
| `make test` | the tests of the project's measurement code |
| `make loop` | the transistor loop at 640 MHz, and its lock-transient plot |
| `make loop-320` | the transistor loop at 320 MHz (40 MHz reference) at tt, ss and ff, each with its own trim code, and the plot at tt |
| `make loop-missing` | the transistor loop at 640 MHz with the reference held low for 4 cycles after lock (vctl excursion, runts, edges after the return) |
| `make ring` | the ring bench, and the tuning curves in doc/plots/tuning_curves.png |
| `make window` | the injection window against early references at 640 MHz over the corners: 1.9, 2.3 and 2.5 stage delays early, a grid, and a 1 ps sweep over the sampling point |
| `make window-320` | the same at 320 MHz (40 MHz reference) |
| `make clock-out` | the duty cycle at the clock-tree load |
| `make detector` | static phase error, trim and injection share |
| `make layout` | the detector's layout, build/gds/detector.gds, from layout/detector.py |
| `make layout-plot` | the same, and its figure in doc/plots/detector_layout.png |
| `make pfd` | the dead zone of the drawn detector with its pump |
| `make detector-range` | the detector's linear range over ±2π at 80 MHz |
| `make pump` | pump current match and buffer offset |
| `make model` | the block characterisation and the real-number model runs |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make flow` | mdll_ctrl through the stock OpenROAD flow (ORFS, sky130hd) to detailed routing, into build/flow |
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
run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which lists every row not yet met and every part of the specification not
yet built, each with its reason. CI prints that list.

The last sign-off run, of commit 42a9680 with the level guard, took 1751 s on six cores and
ended SIGNOFF PASS for signoff/detector.toml and SIGNOFF OPEN with exit 0 for
signoff/presample_clock.toml, every failing row being in signoff/pending. A second run of `.ci/run` on another clean clone of the
same commit, with an empty HOME and limited to two cores (taskset -c 0,1), took 4458 s
(74.3 minutes) with exit 0, the benches' own CPU adding up to 8,622 s. That is 0.7 minutes
under the 75 that CI on two cores must stay under, which is within the spread that the
machine's load gives, so ci_time stays open in signoff/pending. The table below gives each
bench's own CPU seconds (cpu_s) in that two-core run, the last two-core timing, against its
budget. This revision's window benches were not part of it.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| loop, a corner (characterisation for the model included) | 700 s | 867 s (239 s) | 679 s (171 s) | 1089 s (239 s) |
| detector, a sample | 60 s | 91 to 140 s | 69 to 109 s | 132 to 179 s |
| clock_out, a sample | 25 s | 22.0 to 30.1 s | 21.1 to 30.4 s | 32.0 to 42.8 s |
| ring, a corner | 150 s | 79.7 s | 68.1 s | 98.9 s |
| model, a corner | 250 s | 350 s | 241 s | 248 s |
| pump, a corner | rest, 600 s in all | 15.1 s | 14.6 s | 15.2 s |
| pfd, a corner | rest | 64.7 s | 65.7 s | 68.6 s |
| detector_range | rest | | 66.9 s | |
| logic | rest | 43.8 s | | |
| logic_flow | rest | 170.5 s | | |

The rest takes 525 s of its 600 s, and the ring is within its budget. The loop, detector,
clock_out and model benches are over their budgets, and are listed under bench_cpu in
signoff/pending with their reasons.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and mdll.spice, the top level |
| layout/ | the detector's drawing script and its figure script |
| benches/ | the sign-off benches (ring, clock_out, detector, divider_clear, pump, model, loop, logic, logic_flow, pfd, detector_range), the clock driver, the crossing corners and the behavioural stand-ins |
| flow/ | the logic's ORFS configuration, constraints and run script |
| rtl/ | mdll_ctrl, its Gray counter of div edges and its synchroniser |
| model/ | the real-number block models, the run harness and the noise budget |
| tb/ | the logic's self-checking bench and reset test |
| scripts/ | deck runner, stimulus, characterisation, measurement code, loop and band figures, plots |
| signoff/ | configuration, locked limits (exact copies), open items |
| doc/ | datasheet, design review table, design failure notes, plots |
| tests/ | tests of the measurement code, test cases and planted faults |
| .ci/ | the CI script |

Python packages used by the benches and tests are in requirements.txt (numpy, pytest, matplotlib, klayout).
