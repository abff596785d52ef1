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

Write CTRL.enable no sooner than 30 µs after vdd is within its range. The trim DAC's
reference lines start on nanoampere currents, and a trim that runs before they settle
ends in TRIM_FAIL or at a wrong code (datasheet section 4.2). clk_out is a valid clock
only while lock is asserted, and before lock it carries the ring's free-running frequency.

## Results

The figures below come from the sign-off run of commit 09c94ae, `.ci/run` on a clean clone with an
empty HOME under `taskset -c 0,1` (run ci4), at the corners tt 27 °C 1.8 V, ss 125 °C 1.71 V and
ff −40 °C 1.89 V, with 10 mismatch samples a corner where a row asks for them. Transistor figures are
on the detector extracted (Magic, capacitance only) with every other block as its schematic with
junction areas and estimated wire loads. The model rows come from the real-number model on
parameters characterised from the same netlists at the same corner, and the logic rows from the
logic bench in Icarus around the model, on the parameters that `make logic-params` wrote from the
model bench at tt on commit 314e5d8. The loop gain rows come from the loop_gain bench, which takes
α on the blocks at the crossings of ss with −40 °C and ff with 125 °C at 1.71 and 1.89 V. The slack
and routing rows come from the logic_flow bench, which runs mdll_ctrl through the stock OpenROAD flow
on sky130hd and times the routed design with OpenRCX parasitics at the kit's slow Liberty corner
(ss, 100 °C, 1.60 V) and fast one (ff, −40 °C, 1.95 V) with a 5% derate.

| Figure | Limit | This revision | Status |
|---|---|---|---|
| Dead zone of the drawn detector with its pump, every corner | ≤ 1.5 ps | 0 ps | met |
| Lock error, last 16 cycles, tt | ≤ 50 ps | 3.74 ps | met |
| Lock error, last 16 cycles, every corner | ≤ 50 ps | 3.74, 6.72, 1.46 ps at tt, ss, ff | met |
| Output edges per reference cycle, last 16 cycles | 8 | 8 in every cycle | met |
| Output edges in every cycle from the hand-over, step cycles included | 8 | 8 | met |
| Reference spur at 640 MHz | ≤ −32 dBc | −51.9, −42.0, −50.7 dBc | met |
| Power at 640 MHz, tt | ≤ 12 mW | 3.98 mW | met |
| Step response, model against transistors | ≤ 20% | 16.5, 15.8, 9.34% | met |
| Lowest frequency over the bands | ≤ 320 MHz | 184.2 to 293.7 MHz | met |
| Highest frequency over the bands | ≥ 640 MHz | 743.8 to 1305 MHz | met |
| Least overlap of adjacent bands | ≥ 10% | 54.2 to 79.3% | met |
| Output duty cycle, 30 samples, 320 and 640 MHz | 45 to 55% | 47.3 to 50.1% | met |
| Static phase error after search A's trim, 30 samples, 40 and 80 MHz | ≤ 20 ps | 0.27 to 32.2 ps, 10 of 60 over 20 ps (2 at tt, 7 at ss, 1 at ff) | open |
| Static phase error before trim, same samples | reported | 0.89 to 102.5 ps | reported |
| Injection share, 30 samples | ≥ 90% | 99.2 to 104.3% | met |
| Simulated ring against the searched ring at lock, 30 samples | ±0.5% | −0.023 to 0.123% | met |
| Linear detection range at 80 MHz, ss (stretch) | ≥ 3.95π | 3.45π | not met |
| Pump up and down match over the window | ≤ 5% | 2.45 to 3.78% | met |
| Buffer offset over the window | ≤ 10 mV | 1.67 to 2.24 mV | met |
| Random jitter, 10 kHz to 40 MHz, tt, estimate | ≤ 8 ps | 2.33 ps | met |
| Reference over loop bandwidth, 320 MHz | 15 to 60 | 19.85 to 21.12 | met |
| Reference over loop bandwidth, 640 MHz | 15 to 60 | 23.32 to 29.59 | met |
| Reference over loop bandwidth from α on the blocks, 320 MHz, ss at −40 °C and ff at 125 °C | 15 to 60 | 26.8 to 37.8 | met |
| Reference over loop bandwidth from α on the blocks, 640 MHz, ss at −40 °C and ff at 125 °C | 15 to 60 | 29.8 to 39.7 | met |
| Cold start from an enable written 30 µs after power-up, slower of 40 and 80 MHz (stretch) | ≤ 20 µs | 14.45 to 14.70 µs | met |
| Band search misses, 40 to 80 MHz and the no-band references | 0 | 0 at tt and ss, 3 at ff | open |
| Losses of lock in the temperature ramps | 0 | 0 at tt and ss, 3 at ff | open |
| Logic bench failures, 33 cases | 0 | 2 (phase_jump_relock, sticky_loss_of_lock) | open |
| Unknown outputs after reset | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | 0.262 ns | met |
| Worst hold slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | 0.071 ns | met |
| Routing and antenna violations and unrouted nets | 0 | 0 | met |

The injection window injects a refb shift in full at both references. The static phase error
after trim is open until the trim's search B, which nulls the skew between the mux's branches that
search A cannot see. The band search and temperature-ramp misses at ff come from the ring's drift
over temperature. The two logic bench misses wait for the drawn detector's lock window, which is
525 ps at tt (model bench, run ci4) against the plan's 150 ps, so a 5 ns reference jump leaves
errors under it and sets no loss of lock. The pump's band mirror is 1 µm long, so the loop gain
holds over temperature: `make bandwidth-crossings` on commit 09c94ae gives α from 0.129 to 0.229
(Tref/bw 24.0 to 45.5) at every crossing of supply and temperature with tt, ss and ff. The loop at
47 MHz at ss (run loop47_ss on commit 09c94ae: lock error 3.04 ps, spur −52.8 dBc, agreement
8.16%), the loop at 40 MHz (`make loop-320` on commit 86cb93f: agreement 17.7, 6.35 and 14.8% at
tt, ss and ff), at 67 MHz at ff (run loop67_ff on commit 86cb93f: lock error 3.04 ps, spur
−50.0 dBc, agreement 11.0%) and at 52 MHz at ff (run loop52_ff on commit 974a9ed: lock error
3.83 ps, spur −48.2 dBc, agreement 5.97%), the last three on the pump before its mirror was
lengthened, the loop with a missing reference and the window bench against early references have
no rows of their own, and the datasheet gives their figures and runs. At 72 MHz at ss the loop
bench stops in the model's characterisation on an injected edge that the window holds 4.5 ps past
the ring's own edge near its skip threshold (loop_72mhz in signoff/pending).

The detector, with its delay cells and pump switches, is drawn (layout/detector.py, figure in
doc/plots/detector_layout.png) and passes DRC in both of the kit's decks and LVS. The drawn
cell is 84.5 by 66.2 µm (5,635 µm² as signoff measures it). The routed logic has 781 standard
cells in a die of 118 by 118 µm. In the same run the planted pump fault (the sink's cascode ten
times too long) was caught by pump_match, the model fault (the loop capacitor at 1.0 pF) by
bandwidth_640, and the layout fault (a missing via in the detector) by LVS. The logic's
band-compare fault could not be judged while the logic bench misses two cases.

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
| `make bandwidth-crossings` | the loop gain bench at every crossing of supply and temperature with tt, ss and ff |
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

The sign-off run of commit 09c94ae, `.ci/run` on a clean clone with an empty HOME under
`taskset -c 0,1` (run ci4), took 6470 s (108 minutes) and exited 0, with SIGNOFF PASS for signoff/detector.toml
and SIGNOFF OPEN for signoff/presample_clock.toml, every failing row being in signoff/pending. The
spec check took 4685 s of it and the faults check 1555 s. The other six cores carried a loop bench,
the README's command and the loop gain bench's twelve crossings for about its first 20 minutes. That
is within the 120 minutes that CI has on a machine of two cores but over the 75 that the plan holds
it under, so ci_time stays open in signoff/pending (failure note on CI time, section 11). Later
commits change only documents, the planted faults' header lines and the lock-transient plot. The
README's command, `python3 -m pip install -r requirements.txt && make loop`, ran on another clean
clone of commit 09c94ae with an empty HOME under `taskset -c 6` in 1058 s and exited 0, with every
loop row met at tt (lock error 3.74 ps, spur −51.9 dBc, agreement 16.5%). The table below gives each
bench's own CPU seconds (cpu_s) in run ci4 against its budget.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| loop, a corner (characterisation for the model) | 700 s | 1004 s (129 s) | 871 s (92.1 s) | 1137 s (109 s) |
| detector, a sample | 60 s | 87.0 to 119 s | 86.0 to 116 s | 113 to 159 s |
| clock_out, a sample | 25 s | 19.9 to 25.2 s | 18.3 to 21.3 s | 27.9 to 31.1 s |
| ring, a corner | 150 s | 85.3 s | 80.8 s | 107 s |
| model, a corner | 250 s | 579 s | 434 s | 479 s |
| pump, a corner | rest, 600 s in all | 15.4 s | 15.1 s | 15.6 s |
| pfd, a corner | rest | 69.8 s | 70.6 s | 74.3 s |
| detector_range | rest | | 58.7 s | |
| loop_gain, a crossing | rest | | 54.4, 57.0 s | 49.4, 52.5 s |
| logic | rest | 73.8 s | | |
| logic_flow | rest | 167 s | | |

The benches' own CPU adds up to about 9,500 s, against the plan's 6,450 s, and the faults rerun
the pump, logic and model benches. The rest takes 773 s of its 600 s, 213 s of it the loop gain
bench's four crossings. The ring is within its budget, and so is clock_out at ss. The loop,
detector, clock_out and model benches and the rest are listed under bench_cpu and detector_cpu in
signoff/pending with their reasons.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and mdll.spice, the top level |
| layout/ | the detector's drawing script and its figure script |
| benches/ | the sign-off benches (ring, clock_out, detector, divider_clear, pump, model, loop, loop_gain, logic, logic_flow, pfd, detector_range), the clock driver, the crossing corners and the behavioural stand-ins |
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
