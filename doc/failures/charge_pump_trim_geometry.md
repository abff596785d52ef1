# charge_pump: trim bits as single devices

## 1. Failure

The trim DAC was built of repeated w=2 l=4 units (w=2 l=2 in the first mirror), 111 devices in all, and every pump copy in every transistor deck paid for them. Made into single devices of the same total width, the DAC lost its ratios, because the kit's models bin on width. At l=4 and 27 C (nfet_01v8, vgs 0.45 V, vds 0.9 V, tt) the current per width was 5.67 nA/um at w=2, 6.84 at w=7 and 7.03 at w=128, and a device of w=32 with nf=16 gave 6.34 nA/um where sixteen w=2 units give 5.67. A plain device is chosen and evaluated by its whole width, so the same bin still moves by 2.8% between w=7 and w=128.

## 2. Cause

The models pick their bin by the device's total width and evaluate the bin's width terms at the finger width (w/nf). A finger narrower than 7 um is therefore evaluated outside the bin that was chosen for it. With fingers of 7 um or more, the bin and the finger width agree, and at tt the current per width was exactly the same for 1 to 32 fingers of w=8 (6.862 nA/um) and of w=20.

One width term remains. The wrapper scales the corner's threshold shift by (0.035·7/w + 0.965) for nfet_01v8 and (0.028·7/w + 0.972) for pfet_01v8, with w the total width. The shift is 0 at tt and ±15 mV (nfet) and ∓10 mV (pfet) at ss and ff, so a 16-finger bit of w=8 fingers runs 0.8% above its unit at ss and 1.5% below it at ff. With fingers of w=8 at l=4 and the sinks' copy scaled down to the sources (12 into 13), it took the carry step from code −17 to −16 to 0.92 units at ff.

The steps had two further errors that the units hid. The sinks ran 7 to 10% above the sources per unit at the preset, because their drain voltage (vctl) is higher than the sources' (vdd − vctl), so the step from code −1 to 0 was 1.06 units and the source carries 0.95 units. The w=0.42 switch of sink bit 4 carries 16 units and its drop cost that bit 1 to 2% of its current.

## 3. Fix

Every unit chain and every trim bit is one device of its whole width, in fingers of w=8 (nf = the number of units). Junction areas and perimeters are those of the separate units, so leakage keeps the same ratio. The instance multiplier is not used, because the wrapper passes mult to the mismatch term and not to the device.

| Devices | Before | After |
|---|---|---|
| xtrim_n1, xtrim_n2 | 20 and 1 units of w=2 l=2 | w=160 nf=20 and w=8, l=2 |
| xtrim_p2 (unit reference) | 11 units of w=2 l=4 | w=88 nf=11 l=1.1 |
| xtrim_p3 into xtrim_n3 (sink copy) | 8 into 8 units of w=2 l=4 | w=64 nf=8 into w=72 nf=9, l=1.1 |
| xtsrc0 to xtsrc4, xtsnk0 to xtsnk4, xtsnk_one | 1 to 16 units of w=2 l=4 | 1 to 16 fingers of w=8, l=1.1 |
| xtsw_snk2 to xtsw_snk4 | w=0.42 l=0.5 | w=0.84, 1.68 and 3.36, l=0.5 |

The length of 1.1 um keeps a finger's gate area at 8.8 um², near the 8 um² of the old unit, so the gate lines carry about the same capacitance. The copy of 8 into 9 brings the sinks to within 2% of the sources at tt, and the wider sink switches give the large bits the drain voltage of the small ones. The pump has 76 transistors in place of 171.

The kit's threshold mismatch is divided by sqrt(l·w·mult), so one device has the statistics of as many separate units of the same area. For pfet_01v8 the unit's sigma falls by sqrt(8/8.8), 5%. For nfet_01v8 the wrapper also scales the mismatch by (0.008·8/l + 0.992)(0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999), which gives 1.104/sqrt(8) for the old unit and 1.052/sqrt(8.8) for the new one, 9% less. xtrim_n2 grows from 4 to 16 um², which halves its sigma. No bit's sigma grows.

## 4. Runs

The DAC was swept over every code from −32 to 31 with one operating point a code, on one pump with its bias cell, band 0, vctl held at the preset (1.255 V at tt, 1.19 V at ss, 1.32 V at ff) and every pump output but vctl tied to its own buffer, with signoff's ngspice settings (hsa, no model check) and the sign-off corner headers, schematic. The same deck gave the old cell's code ends within 0.1% of the pump bench at tt. A step is the current change between adjacent codes over the mean unit, (I(31) − I(−32)) / 63.

| Condition | Least and largest step, before | Least and largest step, after | Icp over unit, before | After |
|---|---|---|---|---|
| tt 27 C 1.8 V | 0.959, 1.056 | 0.983, 1.032 | 3352 | 3327 |
| ss 125 C 1.71 V | 0.962, 1.062 | 0.988, 1.042 | 3568 | 3561 |
| ff −40 C 1.89 V | 0.950, 1.065 | 0.952, 1.059 | 3169 | 3101 |
| tt −40 C 1.8 V | 0.956, 1.060 | 0.983, 1.033 | 3210 | 3208 |
| tt 125 C 1.8 V | 0.959, 1.062 | 0.980, 1.048 | 3505 | 3447 |
| tt 27 C, vctl 0.95 V | | 0.981, 1.009 | | 3233 |

Other geometries in the same deck, each with the fixes of section 3 where named:

| Geometry | ff steps | Comment |
|---|---|---|
| w=8 fingers, l=4, copy 8 into 8 | 0.934, 1.078 | wrapper term and the sink excess add at ff |
| w=8 fingers, l=4, copy 12 into 13 | 0.922, 1.038 | sink carry at −17 low |
| w=8 fingers, l=4, copy 12 into 13, wide sink switches | 0.954, 1.038 | meets the steps, 4 times the gate area |
| w=16 fingers, l=4 | 0.941, 1.074 | |
| w=24 sink fingers, w=8 source fingers, l=4, copy 12 into 13 | 0.957, 1.033 | 12 times the sink gate area |
| w=7 fingers, l=2, copy 11 into 12, wide sink switches | 0.944, 1.073 | |
| w=8 fingers, l=1, copy 8 into 9, wide sink switches | 0.946, 1.064 | drain-induced lowering raises the sinks |
| w=8 fingers, l=1.2, copy 8 into 9, wide sink switches | 0.954, 1.059 | 9.6 um² a finger |

The DAC's start-up was taken from the same pump and bias cell at ss −40 C 1.71 V (the crossing of trim_cold), with the supplies ramped in 1 us, code −32 and vctl at 1.19 V, integrated with Gear. The old cell came within 3% of its final current (−189.2 nA) 26.9 us after the start, and the new one (−179.5 nA) after 26.2 us, so trim_cold is no worse. With w=8 fingers at l=1.2 it took 28.5 us. A code step from 0 at tt, vctl 1.255 V, settled to 1% in 2.27 us (−32) and 1.46 us (31), against 2.37 and 2.06 us for the old cell.

The pump bench gives the figures of the sign-off corners in section 5, on commit f618f94 before the change and on commit bc5d41b after it (`signoff sim signoff/presample_clock.toml pump --corner C -j 1`, schematic).

## 5. Pump bench

The trim step is the mean step of band 0, (trim_pos − trim_neg) / 63, which the bench now prints as trim_step_na_b0, and the range runs from trim_neg to trim_pos.

| Corner | Trim step, before | After | Range, before | After | Icp over step, before | After |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 12.41 nA | 12.55 nA | −412.2 to 369.7 nA | −404.2 to 383.6 nA | 3375 | 3338 |
| ss_125C_1v71 | 10.94 nA | 10.96 nA | −361.4 to 327.7 nA | −353.0 to 337.5 nA | 3591 | 3584 |
| ff_n40C_1v89 | 15.31 nA | 15.65 nA | −512.3 to 452.3 nA | −510.6 to 475.0 nA | 3193 | 3123 |

The pump's own rows do not move. The table gives them before and after.

| Corner | pump_match | buffer_offset |
|---|---|---|
| tt_027C_1v80 | 2.33%, 2.33% | 2.20 mV, 2.21 mV |
| ss_125C_1v71 | 1.97%, 1.97% | 2.79 mV, 2.79 mV |
| ff_n40C_1v89 | 2.59%, 2.59% | 1.99 mV, 1.98 mV |

At the crossing ss_n40C_1v71 (`signoff sim benches/crossings.toml pump --corner ss_n40C_1v71 --samples 0 -j 1`, commit bc5d41b) the bench now ends with trim_neg_na_b0 = −180.1 nA, pump_match 3.48% and buffer_offset 1.61 mV. It no longer stops as in doc/failures/charge_pump_trim_cold.md, because it now reads the trim ends after each band's 38 us staircase with the DAC's codes held from the start, not after 2 us from an operating point. The DAC's start-up time itself is that of section 4, so trim_cold stands as before.
