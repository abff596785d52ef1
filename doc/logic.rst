.. ==============================================================================
.. logic.rst  --  control logic and real-number model
.. ==============================================================================

================================
Control logic and loop model
================================

1. Control logic
================

mdll_ctrl is synthesisable SystemVerilog clocked by the rising edge of the reference
(ref_clk). The arbiter behind early is metastable at the lock point by design, so early
and wide each pass through a two-flip-flop synchroniser. div is counted by a Gray
counter in its own clock domain, and the count crosses into the reference domain through
a two-flip-flop synchroniser, so a band count is the difference of two Gray samples taken
COUNT_CYCLES reference cycles apart. rst_n is asserted asynchronously and released
through a two-flip-flop synchroniser. inject_en, pump_en and preset are driven from
flip-flops on the falling reference edge, which gives the hand-over its falling-edge
timing without a second clock. div, early and wide are asynchronous to ref_clk, and the
div domain holds only the Gray counter, so timing must treat the paths into the first
synchroniser stages as false paths. The code reads cleanly in Yosys
(``read_slang rtl/*.sv; synth -top mdll_ctrl; check``, no latch, no problem reported).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - reference, 40 to 80 MHz, duty 40 to 60%
   * - rst_n
     - in
     - reset, asserted low
   * - div
     - in
     - divider output, the count's top bit, asynchronous
   * - early
     - in
     - arbiter decision (reference first), asynchronous
   * - wide
     - in
     - last error beyond the lock window W, asynchronous
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register write port, sampled on the rising reference edge
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr
   * - en
     - out
     - bias enable
   * - band[2:0]
     - out
     - ring and pump band, 0 is the fastest
   * - trim[5:0]
     - out
     - pump trim, two's complement
   * - inject_en
     - out
     - injection enable, changes on a falling reference edge
   * - pump_en
     - out
     - pump enable, changes on a falling reference edge
   * - preset
     - out
     - loop filter preset, the inverse of pump_en

The module parameters COUNT_CYCLES (64) and MARGIN_COUNTS (5) set the band search. A band
is taken when its count reaches COUNT_CYCLES + MARGIN_COUNTS, that is 69 of 64, with the
ring at least 7.8% fast at the preset. One count is 1.6%, and elaboration fails where
MARGIN_COUNTS is below 3, so one count is never more than a third of the margin. Both
values are to be set again from the ring's simulated drift over temperature.

2. Registers
============

The registers are written on the rising reference edge while reg_we is high. BAND and
TRIM accept writes in manual mode only, and a written band or trim reaches the outputs
only at the next restart, never in closed loop.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Register
     - Address
     - Bits
   * - CTRL
     - 0
     - 0 enable (0 to 1 restarts at BIAS, 0 stops at IDLE), 1 auto_relock, 2 manual
   * - BAND
     - 1
     - 2:0 band, written in manual mode, reads the search result in automatic mode
   * - TRIM
     - 2
     - 5:0 trim code, signed, as BAND
   * - STATUS
     - 3
     - 0 lock, 1 loss_of_lock (sticky, write 1 to clear), 2 no_band, 3 trim_done, 7:4 state
   * - COUNT
     - 4
     - last band-search count, held at 255 where it is larger

Every register resets to 0. Addresses 5 to 7 read 0.

3. Sequence
===========

The sequencer starts at BIAS when CTRL.enable is written from 0 to 1. Cycle counts are
reference cycles. The states and their encoding in STATUS are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 60 18

   * - State
     - Code
     - Action
     - Cycles
   * - IDLE
     - 0
     - everything off, preset on
     - —
   * - BIAS
     - 1
     - bias on, pump and injection off, preset on
     - 32
   * - BAND
     - 2
     - binary search from band 4 for the slowest band whose count reaches the threshold,
       8 settling cycles and one count each step, a fourth count of band 0 where the
       search ends there
     - 3 or 4 × 72
   * - ACQUIRE
     - 3
     - inject_en rises on the first falling edge, pump_en rises and preset falls on the
       next one, lock after 64 consecutive cycles with wide low, counted from the fourth
       cycle
     - at most 512
   * - TRIM
     - 4
     - successive approximation of trim from offset binary 100000, 24 settling and 16
       voting cycles a bit, a bit kept when early wins more than 8 of 16 votes
     - 240
   * - LOCKED
     - 5
     - lock asserted, 4 consecutive cycles with wide high set loss_of_lock and drop lock,
       then restart at BIAS with auto_relock, or qualify lock again as in ACQUIRE without it
     - —
   * - NO_BAND
     - 6
     - band 0 fails the search's own threshold, or ACQUIRE times out, pump and injection
       off, preset on
     - —
   * - TRIM_FAIL
     - 7
     - the trim search ends at either end of the code range, where balance may lie beyond
       it, the loop stays closed at that code with lock and trim_done low
     - —

A higher trim code bleeds more current into vctl, which moves the lock point earlier,
so a bit is kept while early reports a late ring. This follows the sign of the trim DAC
in the charge pump cell (a positive code sources into vctl). A slowest band that is
still too fast at the bottom of the control window shows as an ACQUIRE time-out, because
the logic has no other view of the control voltage. In manual mode BAND and TRIM are
applied at the end of BIAS, the search and the trim are skipped, and LOCKED follows
ACQUIRE with trim_done low.

4. Real-number model
====================

The model in model/ is a set of event-driven SystemVerilog blocks around the real
mdll_ctrl, at a time unit of 1 fs. Its parameters come from model_params.svh, which the
characterisation writes for each corner, and the tables are interpolated linearly in vctl
and temperature. Outside the characterised window from 0.7 V to the preset every table
holds its end value. At a corner that itself lies at −40 °C (ff) or 125 °C (ss) the
share of that end table is held at 0, which keeps the interpolation from dividing by
zero. The blocks and their equations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Equation
   * - ring
     - Half period 1 / (2·f(band, v_bias, T)), with v_bias following vctl through one
       pole of TAU_BIAS. A band switch scales the rest of the running half period.
       With sel high the ring's own eighth edge t_own is replaced by
       t_inj = t_ref + (1 − β)·clamp(t_own − t_ref, ±20 ps), β interpolated between
       BETA_320 and BETA_640, and the output stays high for at least three of five
       stages.
   * - detector
     - e = t_fb − t_refb of the gated edges, flip-flops held in reset while inject_en
       is low, reset T_RST_S after the later edge, edges ignored for T_BZ_S. Up time
       max(0, D + e'), down time max(0, D − e'), so the net time is 2e' inside ±D and
       sign(e')·(|e'| + D) beyond. e' = e − OFFSET_S − extra + D·(isnk − isrc)/(isrc + isnk),
       so the untrimmed lock point is OFFSET_S. early = e > ARB_OFFSET_S, random within
       0.1 ps of it, wide = |e| > W_S, both captured on the reset.
   * - charge_pump
     - Q = isrc(band, vctl)·t_up − isnk(band, vctl)·t_down a comparison, trim current
       TRIM_A·code, both only with the bias ready.
   * - loop_filter
     - Δvctl = Q / C_LOOP at each comparison, trim current integrated every 1 ns, vctl
       held at VPRESET while preset is high and clamped to 0 to VDD.
   * - divider
     - Counts falling fb edges. sel rises on the eighth after the count's clear or on
       the first after inject_en rises, and falls on both, which clears the count. div
       is the count's top bit.
   * - bias
     - ready T_BIAS_S after en rises.

The blocks check themselves with immediate assertions: vctl inside 0.7 V to VPRESET at
every comparison while locked, 8 output edges between injections while locked, exactly
one injection a reference cycle while locked and never two, and no pump current while
pump_en is low.

model/mdll_run.sv is the run harness. It is compiled with
``iverilog -g2012 -I <parameter folder> -o <out> model/*.sv rtl/*.sv`` and takes the
reference and its options as plusargs. It prints one line a reference cycle after enable
and a final line, as the interface between the model and its benches defines them.

5. Verification
===============

The logic bench (``make logic``, bench logic) runs benches/logic.py, which compiles and
runs the self-checking bench tb/mdll_tb.sv around the model and the reset test
tb/mdll_reset_tb.sv in Icarus. It prints every case with PASS or MISS, then
``failures = N`` and ``unknown_outputs = N``, and exits non-zero on a compile error, a
time-out or a missing figure. The bench reads tests/cases/model_params_tt.svh, a
generated copy of the parameter file that the model bench's characterisation writes at
tt_027C_1v80 from schematic block simulations. ``make logic-params`` reruns the model
bench at that corner and writes the copy again, with a first line that names the target
and the run.

The results below come from ``signoff sim signoff/presample_clock.toml logic --corner
tt_027C_1v80``, that is from the model with the characterised typical parameters.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Case
     - Check
     - Result
   * - lock_40mhz, lock_60mhz, lock_80mhz
     - LOCKED with trim_done, expected band, lock within 720 cycles, error within one
       trim step of the arbiter's balance
     - bands 7, 3, 1 at 0.999, 0.952, 0.934 V, lock after 589, 585, 581 cycles, error
       −3.25, −2.41, −5.04 ps against a −5.24 ps balance
   * - no_band_fast, no_band_slow
     - NO_BAND, never locked, pump and injection off, for references 5% above band 0 at
       the preset (121.821 MHz) and 5% below band 7 at 0.7 V (26.589 MHz)
     - NO_BAND after band 0 counted 61, and after the ACQUIRE time-out in band 7
   * - trim_out_of_range
     - pump offset of 100 ps, beyond the trim's reach, ends in TRIM_FAIL, never locked
     - TRIM_FAIL at code 31, 46 ps left
   * - phase_jump_relock, sticky_loss_of_lock
     - a 5 ns late reference step sets loss_of_lock and restarts, the loop locks again,
       the flag clears only on a written 1, no assertion failure
     - missed, 3 assertion failures (9 output edges while locked, cycles 753 to 755);
       the flag is sticky as required
   * - acquire_phase_00 to 15, acquire_phase_cover
     - ACQUIRE entered at 16 ring phases a sixteenth apart, each locks
     - all lock after 581 cycles, widest gap 0.063 ring cycles
   * - count_at_threshold, count_below_threshold
     - a count equal to the threshold takes the band, one below rejects it, with each
       reference set for exactly 69 or 68 div periods of band 2 in the window
     - band 2 at 69 (76.961 MHz), band 1 after 68 (78.093 MHz)
   * - count_slip_lost, count_slip_extra
     - one lost or extra div edge during a band count, still locks
     - band 1 after 68, band 2 after 69, both locked
   * - register_access, manual_mode
     - read-back of every register, writes ignored outside manual mode, a written band
       applied only at a restart
     - met
   * - Logic bench
     - failures
     - 1
   * - Reset test
     - unknown_outputs, every input unknown or random until release, 600 cycles after
     - 0

The planted fault tests/faults/logic_band_compare.patch turns the band search's
comparison from ≥ into >. Applied by hand to a copy, it made count_at_threshold a miss
and the bench print failures = 2, against 1 for the clean copy, so logic_bench fails
with and without it. phase_jump_relock misses because the divider's count clear erases
the first falling fb edge after a late ring's injection, as in the transistor divider.
In a scratch copy whose model divider could not erase that edge, the clean bench printed
failures = 0 and the patched one failures = 1. The OpenROAD flow of the logic was not
run here.
