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
filter and bias together, divider_clear for the divider's clear, and the pump bench. Two
rounds were run on the way to this revision, and neither holds its final guard, which
is stage 4 through the weak inverter (section 3). The first round ran on commit 61189e1
(guard from stage 2, divider clear on rising fb) and finished every run. The second ran
on commit a7be16f (guard from stage 4 through the fast taper, divider count hold) and
was stopped before its last runs, when that guard was withdrawn. The pump bench has no
ring. It was run again at every crossing on commit 5d168da, after the trim DAC's gate
lines were given followers (section 3), and its rows in the table below come from
that run.

The figures of the first round are listed below, the pump's from the later run. Duty
cycle and errors are given for the 320 and 640 MHz (or 40 and 80 MHz reference) runs in
the order the bench prints them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - Lowest band frequency (≤ 320 MHz)
     - 139.2 MHz
     - 319.7 MHz
     - 260.3 MHz
     - 193.0 MHz
   * - Highest band frequency (≥ 640 MHz)
     - 702.5 MHz
     - 986.4 MHz
     - 779.3 MHz
     - 1129.9 MHz
   * - Least band overlap (≥ 10%)
     - 66.9%
     - 58.4%
     - 56.7%
     - 72.7%
   * - Duty cycle (45 to 55%)
     - 46.36, 45.73%
     - 49.59, 49.46%
     - 47.63, 47.82%
     - 48.82, 48.82%
   * - Error after trim (≤ 20 ps)
     - 2.21, 1.32 ps
     - 0.44, 1.89 ps
     - 3.25, 1.97 ps
     - 0.69, 2.83 ps
   * - Error before trim
     - 3.42, 2.37 ps
     - 2.87, 11.66 ps
     - 2.38, 5.60 ps
     - 0.69, 15.57 ps
   * - Injection share (≥ 90%)
     - 101.1%
     - 101.3%
     - 101.5%
     - 99.6%
   * - Divider clear to nearest counting edge, step cycle
     - 40.6 ps
     - 323.4 ps
     - 109.9 ps
     - 334.1 ps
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

The second round gave the ring's lowest frequency as 139.1 MHz at ss_n40C_1v71 and
318.2 MHz at ff_125C_1v71, the duty cycle as 46.86 and 45.81% at ss_n40C_1v71, and the
injection share as 90.4% (ss_n40C_1v71), 91.2% (ff_125C_1v71) and 89.8%
(ss_125C_1v71_rclow). Its divider_clear run at ss_n40C_1v71 stopped on the bench's check
that the ring runs steadily before the step, which was not analysed further.

3. Findings
===========

Every row that the crossings reach is met except where a run stopped. Two results
need attention.

- At ff_125C_1v71 the lowest band reaches 319.7 MHz, 0.3 MHz inside the 320 MHz that
  tuning_low asks for, and at ss_n40C_1v71 the duty cycle at 640 MHz is 45.7%, 0.7% inside
  its limit without mismatch. Neither leaves room for mismatch or layout.
- None of the ring-dependent runs was repeated with this revision's guard, which is the
  guard of the earlier sign-off runs. This is listed as crossings_guard.

In the first round the pump bench stopped at ss_n40C_1v71 on its settling check, with
the trim DAC's current at code −32 in band 0 at −0.19 nA against −361 nA at ss and
125 °C. The DAC's unit gate lines came up on their nanoampere reference currents alone,
in about 30 µs at that corner, and the bench's operating point had left them short.
Each line is now driven by a follower, and the pump bench completes at every crossing,
with every step between adjacent trim codes between 0.96 and 1.06 units.
