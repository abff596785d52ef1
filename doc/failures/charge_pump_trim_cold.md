# charge_pump: trim DAC too slow to come up at ss and −40 °C

## 1. Failure

At the crossing ss_n40C_1v71 (ss devices, −40 °C, 1.71 V, high resistors and capacitors) the pump bench stopped on its settling check, because the trim current at code −32 in band 0 moved from −0.19 to −0.18 nA over the last 0.5 µs of its 2 µs run. At ss 125 °C 1.71 V the same current is −361 nA.

## 2. Cause

Headroom is not the cause. An operating point of one pump at the crossing, band 0, vctl = 1.19 V and code −32 gives −189 nA, with the sink gate line (trim_n3) at 0.52 V, the sink drains at 0.84 V and the source gate line (trim_p2) at 0.69 V, so every trim device is saturated. Codes −32 to 31 are monotone there.

The failure is the time the DAC's reference takes to come up. The two unit gate lines carry 50 and 41 units of w=2 l=4, about 1.3 pF each, and were set by plain diodes fed with Icp / 400 and 8/11 of that, about 50 and 36 nA at this corner. While a line sits near its rail the diodes are off, and the line slews on that current alone. At the crossing the bench's operating point failed gmin and source stepping in every run, and ngspice fell back on its transient operating point (14 times in the log). The trim runs therefore began with the lines short of their values, and the 2 µs run saw a DAC that had not yet come up.

The circuit has the same fault on its own. In a scratch deck with one pump and the bias cell, supplies ramped in 1 µs and vctl at the preset, the code −32 current took 28 µs to come within 3% at ss −40 °C and 12 to 14 µs at tt, ss 125 °C and ff −40 °C. A 0.15 V step of vctl from 1.0 V at ss −40 °C took about 10 µs to reach 95% of its new trim current. The sequencer can start the trim search about 220 reference cycles after enable (BIAS, three band steps and the shortest ACQUIRE), 2.7 µs at 80 MHz, and gives each bit 24 cycles (0.3 µs) to settle.

## 3. Fix

Each unit gate line is driven by a native follower (nfet_03v3_nvt w=4 l=0.6) from the drain of its reference units, biased by 2x ibias to ground (15 µA at ss −40 °C, 21 µA at tt and ff −40 °C, about 70 µW for the two). A native device keeps about 0.5 V across the reference units at every corner, where an lvt follower left 70 mV on them at ss 125 °C and raised the code −32 current by 12%. A 0.13 pF MIM capacitor on each reference drain damps the follower loop, and it is tied to the rail that turns the mirror fully on at power-up (vss for the PMOS reference, vdd for the NMOS one), so the lines slew on the mirror's own current. A 0.05 pF capacitor let the loop oscillate at ff −40 °C, and 0.2 pF slowed a vctl step to 1.1 µs.

In the scratch deck the DAC now comes within 1% of its final current 0.2 to 0.7 µs after the supplies are up, and a vctl step settles to 2% in 0.14 to 0.62 µs with at most 2% overshoot at ss −40 °C, tt, ss 125 °C and ff −40 °C. The unit moves by 2 to 3%, to Icp / 3055 to Icp / 3504 at the preset in band 0.

The fast followers made the trapezoidal rule alternate the bench's trim current by about 1% from one time step to the next, undamped, so the pump bench integrates its trim runs with Gear's method. The bench also sweeps every code from −32 to 31 in band 0 at the preset, 2 µs a code, and prints the unit (trim_unit_na) and the least and largest step between adjacent codes in units (trim_step_min_units, trim_step_max_units).

## 4. Runs

All runs are on the schematic. The bench runs have no mismatch unless a sample is named.

Before the fix, `signoff sim benches/crossings.toml pump --corner ss_n40C_1v71 --samples 0` on commit bbdbb92 stopped with "band 0, trim -32: the trim current moved from -0.19 to -0.18 nA near the end of its run". The scratch decks hold one pump and the bias cell on the bench's corner headers, with signoff's ngspice start-up lines. Their operating points, rise times and step responses are quoted in sections 2 and 3. Over codes −32 to 31 at the preset in band 0, their operating points gave steps of 0.95 to 1.06 units before the fix and 0.96 to 1.06 after it, at tt, ss 125 °C, ff −40 °C and ss −40 °C.

The pump bench was then run on commit 5d168da at the three sign-off corners (`signoff sim signoff/presample_clock.toml pump --corner C --samples 0`) and at the four crossings (`signoff sim benches/crossings.toml pump --corner C --samples 0`). The trim figures are those of band 0 at the preset.

| Corner | pump_match | buffer_offset | Trim unit | Least, largest step | CPU |
|---|---|---|---|---|---|
| tt_027C_1v80 | 2.33% | 2.20 mV | 12.72 nA | 0.968, 1.047 | 80 s |
| ss_125C_1v71 | 1.97% | 2.79 mV | 11.21 nA | 0.967, 1.056 | 81 s |
| ff_n40C_1v89 | 2.59% | 1.99 mV | 15.70 nA | 0.963, 1.052 | 78 s |
| ss_n40C_1v71 | 3.48% | 1.61 mV | 5.92 nA | 0.980, 1.035 | 82 s |
| ff_125C_1v71 | 2.50% | 7.73 mV | 22.0 nA | 0.965, 1.055 | 62 s |
| ss_125C_1v71_rclow | 1.71% | 2.91 mV | 14.21 nA | 0.972, 1.049 | 68 s |
| ff_n40C_1v89_rchigh | 2.98% | 2.08 mV | 12.14 nA | 0.960, 1.056 | 82 s |

pump_match and buffer_offset are the same as in the earlier runs of the unchanged main pump (the sign-off run at commit 786d3b4, the first crossing round and a tt run on commit bbdbb92). That tt run took 193 s of CPU against 80 s now. Its log holds 32 failed gmin stepping attempts and one transient operating point, and the new run's log none.

The detector bench ran two mismatch samples at tt and at ss 125 °C on the same commit (`signoff sim signoff/presample_clock.toml detector -j 1 --corner C --samples 2`, since signoff takes no single sample). The figures are given at 80 and 40 MHz.

| Corner, sample | Static phase error after trim | Before trim | Trim step | Trim cover |
|---|---|---|---|---|
| tt, 1 | 5.35, 3.97 ps | 5.35, 13.80 ps | 0.76, 3.28 ps | 18.3, 87.8 ps |
| tt, 2 | 4.40, 12.30 ps | 0.50, 5.06 ps | 0.70, 3.62 ps | 21.2, 107.2 ps |
| ss, 1 | 16.32, 1.58 ps | 8.74, 29.20 ps | 0.51, 3.07 ps | 6.9, 65.9 ps |
| ss, 2 | 14.33, 8.63 ps | 11.94, 21.87 ps | 0.48, 3.31 ps | 2.9, 80.8 ps |

static_phase_error is met in all eight values, and the trim range covers the untrimmed error in every one. The injection row is missed in these runs (28 to 48%), as before the fix (guard_window).

## 5. Withdrawn

The followers raised the trim unit by 2 to 5%, because the reference devices no longer sit at their own gate voltage. In the two-core CI run on commit 5524aac the trim step at the mux output at ss and 80 MHz grew from 0.497 to 0.520 ps a code in sample 9 of the detector bench, which took the same code (−12) as before. The trim moves that sample's error away from zero, because it nulls the arbiter and not the mux output (F-7 of the design review), so the static phase error after trim grew from 19.96 to 20.22 ps, over the 20 ps of static_phase_error. The followers and the pump bench's code sweep were withdrawn, the DAC is back on its plain diodes, and trim_cold is listed again.
