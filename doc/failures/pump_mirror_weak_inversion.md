# Charge pump: band-coded mirror in weak inversion doubles the loop gain at ff and 125 °C

## 1. Failure

The loop gain left the window of the loop equation (α from 0.099 to 0.338, Tref/bw from 15 to 60) at the crossings where fast devices meet 125 °C. The sign-off corners pair slow devices with 125 °C and fast devices with −40 °C, so the model bench never saw it. The loop_gain bench, which takes α = G·K·Tref·Icp/C on the blocks at the band search's lock points, gave the figures below on commit b48cb78 with the detector extracted.

| Crossing | 320 MHz: band, vctl, Icp, α, Tref/bw | 640 MHz: band, vctl, Icp, α, Tref/bw |
|---|---|---|
| ff, 125 °C, 1.89 V | 7, 0.700 V, 26.7 µA, 0.705, 4.45 | 3, 0.939 V, 44.9 µA, 0.396, 12.2 |
| ff, 125 °C, 1.71 V | 7, 0.700 V, 25.5 µA, 0.643, 5.53 | 2, 0.866 V, 43.2 µA, 0.367, 13.5 |
| ss, −40 °C, 1.89 V | 6, 1.186 V, 7.5 µA, 0.102, 58.4 | 1, 1.141 V, 15.5 µA, 0.101, 59.2 |
| ss, −40 °C, 1.71 V | 4, 1.068 V, 7.3 µA, 0.108, 54.7 | 0, 1.041 V, 15.1 µA, 0.103, 57.9 |

The model bench at ff, 125 °C, 1.89 V gave Tref/bw 8.47 at 640 MHz and found no band for a 40 MHz reference, because the slowest band runs at 329 MHz at the bottom of the window there (crossing_tuning_low). At ss, −40 °C, 1.89 V it gave 53.3 and 48.2. At the same crossing the pump bench missed buffer_offset with 12.8 mV, because the largest Icp, 89 µA in band 0 at the preset, exceeded the vbuf follower's 60 µA sink.

## 2. Cause

The pump current was read at first as following the ring's current per hertz, which was taken to grow about 2.5 times from −40 to 125 °C at ff. The replica's own current does not: at the 640 MHz lock points it is 21.2 µA at ff, 125 °C and 23.0 µA at ff, −40 °C. The mirror that scales it by the band does. Every device on vgp was 0.35 µm long and ran at 0.2 to 0.5 µA/µm. At ff and 125 °C the diode's source-gate voltage fell to 0.10 V, so the mirror sat deep in weak inversion, where the outputs, whose drains the cascodes hold about 0.25 V from the supply, carry far more than the diode at 0.10 V. Taken against the ratio of the widths, the outputs carried 1.92 times at ff, 125 °C, 0.83 times at ff, −40 °C and 0.80 times at tt (operating points of one pump at the 640 MHz lock points). The loop gain follows Icp, so α moved by 2.3 times over temperature at ff for this alone. The design's budget for α held band, control voltage, capacitance and swing, and no term for temperature.

## 3. Fix

Every device on vgp is now 1 µm long, at 5/7 of its former width, which keeps the mirror's ratios and puts it in moderate inversion: the diode base is 30 µm, the band legs 6.14, 13.35 and 28.86 µm, the up source and the sink's copy 57.14 µm each, the cascode bias sources 5.71 µm and the trim's first mirror 2.86 µm. The ring, the replica, the cascodes, the buffer and the trim DAC's units are unchanged. The outputs now carry 0.92, 0.89 and 0.80 times the width ratio at ff 125 °C, ff −40 °C and tt, and the largest Icp at ff, 125 °C falls from 89 to 53 µA.

The length was chosen in scratch runs of the model's pump tables at the twelve crossings of supply and temperature, combined with the unchanged ring's tables and a detector gain of 2.2 at −40 °C, 2.7 at 27 °C and 2.8 at 125 °C. A longer mirror (1.5 and 2 µm) narrowed the spread of α from 2.24 to 2.06 times, but raised the largest up and down mismatch in those tables from 3.6 to 4.6%, against the 5% of pump_match, so 1 µm was kept. Widths of 0.5 to 1.0 times the former at 1 µm gave the same spread within 1%.

The lengthened mirror carries about 7% more than before at ff and −40 °C. At ff, −40 °C, 1.89 V with high resistors and capacitors, where the bias runs about 20% low, the vbuf follower's class-A sink of 60 µA then left its pull device 7 µA at 1.38 V in band 0, with 40 µA of up current into vbuf, and the pump bench stopped there because vbuf still moved 113 µV in the last 0.5 µs of a level (at most 100 µV). The sink is now 80 µA (16/1 µm) and the pull device 64/1 µm, which keeps it at the load's current density, so the follower settles at every corner and crossing and its offset falls to 1.63 to 2.71 mV.

## 4. Runs

Every run is `signoff sim` on the configuration's own netlists with the detector extracted and the other blocks as schematics, without mismatch. The crossings below are `make bandwidth-crossings` on commit 09c94ae (loop_gain bench, G from the extracted detector and pump at 10 and 20 ps either side of the balance point).

| Crossing | α at 320 MHz | Tref/bw | α at 640 MHz | Tref/bw |
|---|---|---|---|---|
| tt, −40 °C, 1.71 V | 0.193 | 29.2 | 0.174 | 32.7 |
| tt, −40 °C, 1.89 V | 0.164 | 34.9 | 0.167 | 34.3 |
| tt, 125 °C, 1.71 V | 0.168 | 34.1 | 0.158 | 36.4 |
| tt, 125 °C, 1.89 V | 0.188 | 30.1 | 0.151 | 38.3 |
| ss, −40 °C, 1.71 V | 0.170 | 33.6 | 0.157 | 36.8 |
| ss, −40 °C, 1.89 V | 0.153 | 37.8 | 0.146 | 39.6 |
| ss, 125 °C, 1.71 V | 0.172 | 33.2 | 0.138 | 42.4 |
| ss, 125 °C, 1.89 V | 0.149 | 38.9 | 0.129 | 45.5 |
| ff, −40 °C, 1.71 V | 0.203 | 27.6 | 0.163 | 35.3 |
| ff, −40 °C, 1.89 V | 0.229 | 24.0 | 0.164 | 35.0 |
| ff, 125 °C, 1.71 V | 0.189 | 29.9 | 0.180 | 31.5 |
| ff, 125 °C, 1.89 V | 0.208 | 26.8 | 0.190 | 29.8 |

With the 80 µA follower the pump bench gave the figures below (`signoff sim signoff/presample_clock.toml pump` at the corners and at ff, 125 °C, 1.89 V, and `signoff sim benches/crossings.toml pump` at the crossings, no mismatch).

| Corner | pump_match (≤ 5%) | buffer_offset (≤ 10 mV) | Icp, band 0 at the preset |
|---|---|---|---|
| tt, 27 °C, 1.8 V | 3.03% | 1.86 mV | 41.7 µA |
| ss, 125 °C, 1.71 V | 2.45% | 2.24 mV | 35.0 µA |
| ff, −40 °C, 1.89 V | 3.78% | 1.67 mV | 50.8 µA |
| ff, 125 °C, 1.89 V | 2.90% | 2.49 mV | 52.6 µA |
| ss, −40 °C, 1.71 V, high R and C | 3.66% | 1.69 mV | 29.0 µA |
| ff, 125 °C, 1.71 V, low R and C | 2.80% | 2.46 mV | 44.7 µA |
| ss, 125 °C, 1.71 V, low R and C | 2.06% | 2.71 mV | 45.3 µA |
| ff, −40 °C, 1.89 V, high R and C | 4.47% | 1.63 mV | 38.4 µA |

The mismatch is largest in band 7 at every point. Before the mirror change the same bench gave 1.71 to 3.48% and 1.61 to 7.73 mV at these points (commit 5d168da).
