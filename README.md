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

The figures below are schematic figures (junction areas and estimated wire loads, no
layout yet) from one whole run of `.ci/run`, and so of `signoff run signoff/presample_clock.toml`,
on a clean clone limited to two cores of the design machine, at the corners tt 27 °C 1.8 V,
ss 125 °C 1.71 V and ff −40 °C 1.89 V, with 10 mismatch samples where the row asks for them.
Each row names its bench.

| Figure | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Lock error, last 16 cycles, tt | ≤ 50 ps | 6.4 ps | loop | met |
| Lock error, last 16 cycles, every corner | ≤ 50 ps | 6.4 to 10.5 ps | loop | met |
| Output edges per reference cycle | 8 | 8 in every cycle | loop | met |
| Reference spur at 640 MHz | ≤ −32 dBc | −54.0 to −39.4 dBc | loop | met |
| Power at 640 MHz, tt | ≤ 12 mW | 3.51 mW | loop | met |
| Lowest frequency over the bands | ≤ 320 MHz | 185 to 297 MHz | ring | met |
| Highest frequency over the bands | ≥ 640 MHz | 701 to 1197 MHz | ring | met |
| Least overlap of adjacent bands | ≥ 10% | 48.5 to 77.2% | ring | met |
| Output duty cycle, 30 samples, 320 and 640 MHz | 45 to 55% | 47.5 to 52.2% | clock_out | met |
| Static phase error after trim, 30 samples, 40 and 80 MHz | ≤ 20 ps | 0.0 to 18.5 ps | detector | met |
| Static phase error before trim, same runs | reported | 0.1 to 88.6 ps | detector | reported |
| Model agreement, jitter, bandwidth | see specification | model not built | model | pending |
| Logic bench, reset test, slack, routing | see specification | logic not built | logic | pending |

The loop locks in band 1 at 0.93 V at tt, band 0 at 1.00 V at ss and band 5 at 1.25 V at
ff. Its 104 reference cycles took 115 to 318 s of ngspice analysis time for the first 10
cycles and 1107 to 1893 s in all, with the three loop runs sharing the two cores. The
whole run took 90 minutes. signoff/pending lists every open row and part with its reason, and
doc/datasheet.rst gives the design and the typical figures in more detail.

Since that run the ring's pulse-width guard has been taken from stage 2, so the injected
edge follows the reference in full (β of 1.00 to 1.07 on the detector bench at every
corner). With that guard the loop at tt loses lock after its quarter-cycle early step,
because the divider's count clear erases the first edge after the injection. The loop
rows stand in signoff/pending until the clear is fixed.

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
| `make pump` | pump current match and buffer offset |
| `make model` | the block characterisation and the real-number model runs |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make logic-params` | the model bench at tt, copied into the logic bench's parameter file |
| `make noise` | the random jitter estimate, and doc/plots/phase_noise.png |
| `make signoff` | the whole check, `signoff run signoff/presample_clock.toml` |
| `make crossings` | each block's short bench at the crossings of the specification's ranges (benches/crossings.toml) |
| `make behavioural` | the loop with behavioural stand-ins (a design aid, never a sign-off row) |

The divider_clear bench has no make target, and runs with
`signoff sim signoff/presample_clock.toml divider_clear --corner tt_027C_1v80`.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. CI runs
`signoff run signoff/presample_clock.toml` after the tests, and its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
which lists every row not yet met and every part of the specification not yet built, each with its
reason. CI prints that list.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and mdll.spice, the top level |
| benches/ | the sign-off benches (ring, clock_out, detector, divider_clear, pump, model, loop, logic), the clock driver, the crossing corners and the behavioural stand-ins |
| rtl/ | mdll_ctrl, its Gray counter of div edges and its synchroniser |
| model/ | the real-number block models, the run harness and the noise budget |
| tb/ | the logic's self-checking bench and reset test |
| scripts/ | deck runner, stimulus, characterisation, measurement code, loop and band figures, plots |
| signoff/ | configuration, locked limits (exact copies), open items |
| doc/ | datasheet, design review table, design failure notes, plots |
| tests/ | tests of the measurement code, test cases and planted faults |
| .ci/ | the CI script |

Python packages used by the benches and tests are in requirements.txt (numpy, pytest, matplotlib).
