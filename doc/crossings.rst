.. ==============================================================================
.. crossings.rst  --  block benches at the crossings of the ranges
.. ==============================================================================

==============================
presample-clock crossing runs
==============================

1. Corners
==========

The sign-off corners pair slow devices with heat and low supply, and fast devices with
cold and high supply. The crossings below pair them the other way, and pair the devices
with the opposite extreme of the kit's resistors and capacitors. They are defined in
benches/crossings.toml and run by ``make crossings``, outside CI, once each with no
mismatch (``--samples 0``), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 34

   * - Corner
     - Devices
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_n40C_1v71
     - ss
     - −40 °C
     - 1.71 V
     - high
   * - ff_125C_1v71
     - ff
     - 125 °C
     - 1.71 V
     - low
   * - ss_125C_1v71_rclow
     - ss
     - 125 °C
     - 1.71 V
     - low
   * - ff_n40C_1v89_rchigh
     - ff
     - −40 °C
     - 1.89 V
     - high

2. Runs
=======

Each block's shortest bench was run: the ring bench for the ring's tuning, clock_out for
the ring and the clock buffer, the detector bench for the detector, pump, divider, loop
filter and bias together, divider_clear for the divider's clear, and the pump bench. The
round below ran on commit 647e376 (guard from stage 4 through the weak inverter, divider
count hold), whose circuits are those of this revision except the trim DAC, which then
had followers on its gate lines that were withdrawn afterwards (section 3), with
``taskset -c 2-7 make crossings JOBS=5``. Two earlier rounds ran on withdrawn guards
(commits 61189e1 and a7be16f) and are superseded.

The figures are listed below. Duty cycle is the range over the 320 and 640 MHz runs, and
the detector's figures are the range over its 80 and 40 MHz references.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - Lowest band frequency (≤ 320 MHz)
     - 141.6 MHz
     - 324.7 MHz, missed
     - 265.6 MHz
     - 196.1 MHz
   * - Highest band frequency (≥ 640 MHz)
     - 666.7 MHz
     - 945.9 MHz
     - 747.7 MHz
     - 1072.6 MHz
   * - Band 0 at the preset
     - 653.7 MHz
     - 931.3 MHz
     - 736.9 MHz
     - 1072.6 MHz
   * - Least band overlap (≥ 10%)
     - 64.1%
     - 56.7%
     - 55.2%
     - 70.4%
   * - Ring drift margin m over −40 to 125 °C
     - 32.0%
     - 17.6%
     - 27.6%
     - 15.2%
   * - Duty cycle (45 to 55%)
     - 47.33 to 49.72%
     - 50.07 to 51.57%
     - 48.45 to 50.88%
     - 49.44 to 51.09%
   * - Error after trim (≤ 20 ps)
     - stopped, no band
     - 0.90 to 3.95 ps
     - 0.45 to 13.39 ps
     - 0.61 to 2.65 ps
   * - Error before trim
     - stopped, no band
     - 4.58 to 9.83 ps
     - 6.47 to 13.76 ps
     - 3.30 to 15.77 ps
   * - Trim range less error before trim
     - stopped, no band
     - 14.9 to 82.5 ps
     - −2.4 to 86.9 ps
     - 16.9 to 78.3 ps
   * - Injection share (≥ 90%)
     - stopped, no band
     - 40.5 to 88.3%
     - 20.4 to 81.2%
     - 38.0 to 88.4%
   * - Divider clear to nearest counting edge, step cycle
     - stopped, no band
     - 385.1 ps
     - 204.9 ps
     - 398.0 ps
   * - Pump up and down match (≤ 5%)
     - 3.48%
     - 2.50%
     - 1.71%
     - 2.98%
   * - vbuf − vctl (≤ 10 mV)
     - 1.61 mV
     - 7.73 mV
     - 2.91 mV
     - 2.08 mV
   * - Trim unit, band 0 at the preset
     - 5.92 nA
     - 22.0 nA
     - 14.2 nA
     - 12.1 nA
   * - Least and largest trim step, codes −32 to 31
     - 0.980, 1.035
     - 0.965, 1.055
     - 0.972, 1.049
     - 0.960, 1.056

The pump's rows come from the pump bench on commit 5d168da, with the followers. This
revision's pump, on plain diodes, stops at ss_n40C_1v71 as the first round found.

The pump's band mirror was then lengthened to 1 µm and its vbuf follower's sink raised to
80 µA, and the pump and detector benches ran again at the four crossings, the pump on
commit 947fd5f and the detector on commit 0111d00, which has the lengthened mirror and the
60 µA follower. The table below gives them. The detector's figures are the 80 and 40 MHz
references in that order, each with its band.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - Pump up and down match (≤ 5%)
     - 3.66%
     - 2.80%
     - 2.06%
     - 4.47%
   * - vbuf − vctl (≤ 10 mV)
     - 1.69 mV
     - 2.46 mV
     - 2.71 mV
     - 1.63 mV
   * - Trim unit, band 0 at the preset
     - 7.21 nA
     - 13.3 nA
     - 12.5 nA
     - 11.1 nA
   * - Bands searched by the detector bench
     - 0, 4
     - 3, 7
     - 1, 7
     - 2, 7
   * - Error after search A's trim (≤ 20 ps)
     - 11.66, 4.47 ps
     - 3.62, 4.88 ps
     - 12.08, 4.87 ps
     - 1.29, 0.49 ps
   * - Error before trim
     - 4.58, 9.33 ps
     - 7.67, 37.83 ps
     - 8.07, 1.92 ps
     - 8.28, 9.69 ps
   * - Injection share (≥ 90%)
     - 103.8%
     - 101.2%
     - 103.1%
     - 100.8%
   * - Simulated against searched ring at lock (±0.5%)
     - 0.026, 0.074%
     - −0.004, −0.947%
     - 0.057, 0.060%
     - 0.007, 0.000%

The detector bench now finds a band at ss_n40C_1v71, and the injection window injects in
full at every crossing. At ff_125C_1v71 the 40 MHz point in band 7 sits at the bottom of
the window, where the searched and simulated rings differ by 0.947%.

3. Findings
===========

The crossings below miss or stop in some bench, and each is listed in signoff/pending.

- At ss_n40C_1v71 band 0 ran at 653.7 MHz at the preset in this round, under the
  690 MHz that the band search's margin asks for. On the ring with the injection window
  the ring bench gives 701.7 MHz there (commit 314e5d8, tuning 140.3 to 719.5 MHz, least
  overlap 68.9%), and the detector bench finds band 0. The divider_clear bench there
  finds band 0 but gives no ring edge in its free-running run of the whole MDLL
  (crossing_divider_clear).
- At ff, 125 °C, at 1.71 V and at 1.89 V, the lowest band stays above 320 MHz. At
  ff_125C_1v71 it reaches 324.7 MHz, 4.7 MHz above the 320 MHz that tuning_low asks
  for, where the first round on the faster guard gave 319.7 MHz (crossing_tuning_low).
- At ss_125C_1v71_rclow the injection share at 640 MHz is 0.20, so the trim moves the
  compared edge by only 11.3 ps over its range against 13.8 ps of error before trim,
  and 13.4 ps stays after trim. It is within the static phase error's 20 ps, but the
  trim does not cover it (crossing_trim_cover), which follows the injection share. With
  the injection window the share there is 103.1% and the error after search A's trim
  12.08 and 4.87 ps (detector bench on commit 0111d00); the crossing waits for search B.

- The trim DAC starts on its own reference currents at every corner, in about 26 µs at
  ss_n40C_1v71, the slowest (trim_cold). The pump bench reads the trim after a 38 µs
  staircase and passes there.

The duty cycle, the divider's clear and every other figure above are met at every
crossing that ran.

In the first round the pump bench stopped at ss_n40C_1v71 on its settling check, with
the trim DAC's current at code −32 in band 0 at −0.19 nA against −361 nA at ss and
125 °C. The DAC's unit gate lines came up on their nanoampere reference currents alone,
in about 30 µs at that corner, and the bench's operating point had left them short.
Followers on each line brought it up in about 1 µs, and the pump bench then completed
at every crossing, with every step between adjacent trim codes between 0.96 and 1.06
units. They also raised the trim step at the mux output by 4.6% at ss, which moved the
worst static phase error sample of the sign-off corners from 19.96 to 20.22 ps, so
they were withdrawn and trim_cold is listed again.
