# Detector: the down switches' charge sets a 75 ps offset at 320 MHz at ff

## 1. Failure

The model bench characterises the detector's offset at 320 MHz as 75.0 ps at ff −40 °C 1.89 V, against 3.41 ps at tt and −7.87 ps at ss. The trim covers it at lock, but the offset does not stay put. With the band held, the same loop at 125 °C has an offset of 10.6 to 12.1 ps, so a trim set at lock at −40 °C leaves about 63 ps of static error after the die heats up, 16 codes at the 3.95 ps a code of the detector bench at ff and 40 MHz. A loop that locks hot and then cools drifts by the same amount in the other direction. The static phase error limit is 20 ps.

## 2. Cause

The offset is the charge Q0 that a comparison puts on vctl at zero skew, divided by twice the pump current. At ff the 320 MHz point sits in band 7 at 0.746 V, where 2·Icp is only 14.0 µA, and Q0 is −1.04 fC.

Almost all of Q0 comes from the down pair of pump switches (xsd1 and xsd2, lvt, w=2 l=0.15). Their channel and overlap charge moves between vctl and vbuf while the pair's two switches overlap, mostly at the end of the pulse, and it does not cancel over the two edges. The pump's current plays no part in it. The charge stays at −1.09 fC with the pump's output devices turned off, is −1.16 fC with only the down pair switching and −0.07 fC with only the up pair switching. It does not change with the reference period, so it is not leakage, and the buffer's offset is −0.39 mV. A stiffer vbuf (1.8 pF added) makes it larger (−1.45 fC), and a gdn_vctl that falls as fast as it rises leaves it nearly unchanged (−1.00 fC). The charge falls as vctl rises and the NMOS switches' overdrive falls, and in band 7 the offset crosses zero near 1.07 V.

Most of the temperature drift comes from the pump current. In band 7 at 0.70 V the pump gives 5.83 µA at −40 °C and 26.6 µA at 125 °C, while the ring's frequency there rises only from 294.8 to 329.3 MHz. At 125 °C Q0 is also smaller (−0.59 fC at 0.70 V).

## 3. Fix

No change is made here. The detector's redesign belongs to the fast drawn detector. Because the offset is Q0 / (2·Icp), either a smaller charge from the down pair (for example half-size dummy devices on the vctl side, driven in opposition) or more pump current at the bottom of band 7 shrinks the offset and its drift in proportion. By that scaling, which was not simulated, halving the down pair's charge would bring the figure at ff to about 35 ps. A trim that is repeated while locked would also hold the error, since the drift is slow.

## 4. Runs

All runs use the schematic with the detector extracted. They use the netlists and header written by `signoff sim signoff/presample_clock.toml model --corner ff_n40C_1v89` on commit f467f29 (run offset/model_ff, offset_320_ps = 75.0) and signoff's ngspice start-up lines. The fixture ran from scratch decks in offset/hsa, each of which changes one thing in scripts/detfixture.py's circuit. vctl was held at 0.746 V in band 7 with a 40 MHz reference unless the row says otherwise. The 125 °C rows use the same netlists with the header's temperature changed. The model bench at a custom corner ff_125C_1v89 (run offset/model_ff125) gave offset_320_ps = 10.6 at band 7 and 0.70 V.

| Run | Change | Q0 | 2·Icp | Offset |
|---|---|---|---|---|
| exp1 base_b7 | none | −1.040 fC | 14.00 µA | 74.97 ps |
| exp1 b7_20MHz | 20 MHz reference | −1.041 fC | 14.68 µA | 70.27 ps |
| exp1 b0_v0.75 | band 0 | −0.695 fC | 39.34 µA | 17.79 ps |
| exp1 b7_v1.00 | vctl 1.00 V | −0.323 fC | 27.25 µA | 11.67 ps |
| exp2 nocur_b7 | pump output devices off | −1.091 fC | none | none |
| exp3 nocur_up_frozen | as exp2, up pair held | −1.158 fC | none | none |
| exp3 nocur_dn_frozen | as exp2, down pair held | −0.066 fC | none | none |
| exp4 vbufcap_b7 | 1.8 pF MIM on vbuf | −1.359 fC | 16.21 µA | 84.65 ps |
| exp5 hot_b7_v0.70 | 125 °C, vctl 0.70 V | −0.593 fC | 63.24 µA | 10.64 ps |
| exp5 hot_b7_v0.68 | 125 °C, vctl 0.68 V | −0.649 fC | 61.05 µA | 12.14 ps |
