.. ==============================================================================
.. datasheet.rst  --  presample-clock datasheet
.. ==============================================================================

=========================
presample-clock datasheet
=========================

1. Description
==============

presample-clock is a multiplying delay-locked loop on SKY130 that multiplies a 40 to
80 MHz reference by 8 and drives the 320 to 640 MHz sampling clock into a 0.5 pF clock
tree, from 1.8 V (±5%) between −40 and 125 °C. A five-stage current-starved ring runs at
eight times the reference. Its first stage is a 2:1 multiplexer that passes the
reference edge in place of the ring's eighth edge, so the ring's accumulated jitter is
cleared once every reference cycle.

The detector is the two-flip-flop phase-frequency detector with two XOR gates, two
matched delay cells D and two AND gates (XOR1 = UP ⊕ DN(D), XOR2 = UP(D) ⊕ DN,
AND1 = XOR1·UP, AND2 = XOR2·DN). At zero error both pump switches conduct for D, so
there is no dead zone. For an error e smaller than D the net pump time is 2e, and beyond
D the lagging switch stays off and the leading one conducts for \|e\| + D. A cascoded pump
integrates the difference on a MIM capacitor that sets the ring's starving current. The
synthesisable control logic mdll_ctrl, clocked by the reference, sequences the start,
searches the band, trims the pump and watches the lock.

The detector, with its delay cells and pump switches, is drawn (section 2.1). Every
figure says whether it comes from the schematic, with junction areas and estimated wire
loads, from the detector extracted with the other blocks as schematics, or from the
real-number model.

2. Blocks
=========

The blocks below are hand-written SPICE subcircuits in cells/, instantiated by
cells/mdll.spice.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Ports
     - Design
   * - ring
     - vctl band0 band1 band2 ref_in sel skip refb fb out vdd vss
     - V-to-I of a native NMOS on 20 kΩ and an lvt NMOS on 10 kΩ into one diode,
       2 pF of decoupling on each bias line. Stage 1 is a starved inverting mux whose
       two identical branches have their own starving pairs. Its select comes from
       the injection window, a set-reset latch that samples sel · ¬refb · ¬skip on the
       rise of stage 3's output (out) and is cleared on the rise of stage 2's output
       after the injected edge. Stages 2 to 5 are starved inverters. refb is ref_in
       through replicas of stages 4 and 5. Band capacitors of 11, 24 and 52 fF on
       every stage.
   * - detector
     - refb fb sel inject_en pump_en isrc isnk vctl vbuf both early wide vdd vss
     - Equal gating of both inputs, two resettable flip-flops, two delay cells D, two
       pass-gate XOR gates, two AND gates, current-steering pump switches to vctl or
       vbuf, arbiter captured by the reset pulse, window flag. Drawn (section 2.1).
   * - charge_pump
     - vctl band0 band1 band2 trim0 … trim5 ibias isrc isnk vbuf vdd vss
     - Quarter-size replica of the ring's V-to-I, band-scaled mirror, cascoded source
       and sink, unity-gain buffer to vbuf, 6-bit signed trim DAC bleeding into vctl.
   * - loop_filter
     - vctl preset vdd vss
     - 3.2 pF of cap_mim_m3_1, preset switch to a kit-resistor divider at 0.697·vdd.
   * - divider
     - fb both inject_en sel div vdd vss
     - Ripple counter of falling fb edges, cleared on the first rising fb edge after
       every both and held at zero from inject_en to the first both. sel rises on the
       eighth falling edge after an injection, or on the first one after inject_en
       rises, and falls on both.
   * - bias
     - en ibias vdd vss
     - Beta multiplier on a kit poly resistor with start-up, 10 µA reference.
   * - clock_buffer
     - in out vdd vss
     - Four inverters at fan-out 4 into 0.5 pF.

2.1 Detector layout
-------------------

The detector is drawn by layout/detector.py, which reads the device list of
cells/detector.spice and writes build/gds/detector.gds (``make layout``). The cell is
84.5 by 66.2 µm and holds five bands, stacked from the bottom: the early flag's capture,
the up side, the shared reset and arbiter, the down side and the window flag. The down
band is the up band mirrored about the centre band, so the two flip-flops, delay cells D,
XOR and AND gates, switch drivers and pump switches of the two paths are mirror images,
and the arbiter is drawn as two mirror-image halves. Each transistor is drawn alone, nfets
in one row and pfets in the other, with its gate contact facing the channel between the
rows. Sources and drains on a supply run out to the tap strip at the band's edge. Every
other terminal reaches its net's metal-1 track in the channel, a source or drain on
metal 2 and a gate on local interconnect. Nets that leave a band climb on metal-3 straps
in lanes kept free of devices every 6 µm, and the supplies run in metal-3 lanes at both
edges. Every port is labelled on metal 1 in the top cell, and wells and substrate are
tied in every band. The tracks are given by the left-edge rule in net order, and a net
of the down band takes its twin's track where that is free. No general router, generator
or schematic writer is used. The layout is in plots/detector_layout.png, drawn by
layout/plot.py from the built GDS.

The table below gives the wiring that Magic extracts on the detector's main nets
(``signoff extract signoff/detector.toml detector``, commit 5863426, sum of each net's
capacitors).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - Up path
     - Down path
   * - Flip-flop clocks a, b
     - 10.6 fF
     - 10.8 fF
   * - Flip-flop outputs up, dn
     - 10.8 fF
     - 10.8 fF
   * - Delay cell outputs upd, dnd
     - 9.9 fF
     - 10.0 fF
   * - XOR outputs xor1, xor2
     - 6.3 fF
     - 6.2 fF
   * - AND outputs and1n, and2n
     - 6.2 fF
     - 6.1 fF

The shared reset rstn carries 18.4 fF and the delayed reset bothd, which also clocks the
two flag captures in the outer bands, 19.6 fF.

3. Operation
============

3.1 Locked operation
--------------------

The rising edge of the reference is the timing edge. At lock the ring's fb rises every
output period T0 = Tref/8. The divider raises sel on the falling fb edge just before the
eighth rising edge, the mux then passes refb, and the detector compares refb with the
ring's own eighth edge. Its reset pulse both clears sel once both compared edges have
arrived. The divider's count is cleared on the next rising fb edge, half an output
period from the falling edges that it counts, so an early reference cannot move a
counting edge into the clear.

The injection restores the reference phase every cycle, so the detector error is a
frequency error and the loop is first order, e[k+1] = (1 − α)·e[k] with
α = 2·K·Tref·Icp/C, where K is the ring's relative gain. The pump current is mirrored
from a replica of the ring's V-to-I with a band-coded ratio, so Tref·Icp stays nearly
constant over the range. The loop capacitor is sized for α = 0.18 from the gain that
the ring bench measures.

This holds only while the injected edge follows refb. The share β of a refb shift that
reaches the mux output must be at least 0.9 at 320 and 640 MHz (own row injection).
The injection window sets the mux's select from the ring's own timing. On the rise of
out, two stage delays before the compared edge, a four-high stack samples sel, ¬refb and
¬skip and pulls the latch node armb low, and the latch holds it there. sel_i is driven
from armb and selb_i from arm, each by one inverter sized near a fan-out of 4 into the
mux's select gates, so the reference branch is on before refb rises and nothing in the
pull-down stacks times the injected edge. The rise of stage 2's output after the
injected edge clears the latch through an unstarved inverter, one stage before out
falls, so the select returns while both mux inputs are high. The window's clock,
clear and reference inputs load out, n2 and refb, and equal dummy gates load every
other stage output.

A reference already high at the sample is not injected in that cycle. The ring's own
edge passes, the detector measures the whole error, and the next cycle carries the
phase. Such a cycle is called skipped. The logic's skip input blocks the sample for the
same purpose (it is held low until the skipped-injection trim uses it).

3.2 Acquisition and hand-over
-----------------------------

A late reference is always safe, because the mux waits for it while sel is high, so the
loop acquires from the fast side. vctl is preset to the top of the control window
(0.697·vdd), and the band search takes the slowest band whose ring is still fast there
by the search's margin. The first-order loop then pulls the ring down without
overshoot. The control window runs from 0.7 V to the preset as simulated at each
corner.

The hand-over follows a fixed order, because a detector that has seen only reference
edges would pair every later reference with the wrong ring edge. While inject_en is low
the detector's flip-flops are held in reset and sel is held low. inject_en rises on a
falling reference edge, the divider raises sel on the next falling fb edge, and the
first comparison sets only the flip-flops. From inject_en to that comparison the
divider holds its count at zero, so the count left by free running cannot raise sel a
second time after the first injection. pump_en rises and preset is released on the
next falling reference edge.

3.3 Special cases
-----------------

A reference that arrives more than about two stage delays early is high at the
window's sample and is skipped, so the mux never cuts the ring's pulse into a runt. A
reference sampled just low is injected, and the narrowest pulse it leaves at the mux
output is about two stage delays plus the select's and the mux's delays (section 6.3
gives the window bench's figures at 320 and 640 MHz). A missing reference is waited
for as any late one: the ring holds full levels through the gap while the detector's
down switch conducts, and no runt follows the reference's return.

The first falling fb edge after an injected edge can come before the detector's reset
has ended. The count is therefore cleared on the first rising fb edge after the
reset, with sel decoded one state earlier, so that falling edge is counted and never
erased.

The ring's frequency at fixed band and vctl moves with temperature by more than the band
search's margin at the slow and fast corners, so a band chosen at one temperature may
not reach the reference inside the window at another (section 6.3).

Loss of lock is detected by the logic from the window flag wide, and a restart is
taken when auto_relock is set (section 4).

4. Control logic
================

mdll_ctrl is synthesisable SystemVerilog clocked by the rising edge of the reference
(ref_clk). The arbiter behind early is metastable at the lock point by design, so early
and wide each pass through a two-flip-flop synchroniser. div is counted by a Gray
counter in its own clock domain, and the count crosses into the reference domain through
a two-flip-flop synchroniser, so a band count is the difference of two Gray samples taken
COUNT_CYCLES reference cycles apart. rst_n is asserted asynchronously and released
through a two-flip-flop synchroniser. inject_en, pump_en and preset are driven from
flip-flops on the falling reference edge, which gives the hand-over its falling-edge
timing without a second clock.

div, early and wide are asynchronous to ref_clk, and the div domain holds only the Gray
counter, so the paths into the first synchroniser stages must be treated as false paths
in timing. The code reads cleanly in Yosys (``read_slang rtl/*.sv; synth -top mdll_ctrl;
check``, no latch, no problem reported). The OpenROAD flow of the logic has not been run.

4.1 Ports
---------

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - Reference, 40 to 80 MHz, duty 40 to 60%
   * - rst_n
     - in
     - Reset, asserted low
   * - div
     - in
     - Divider output, the count's top bit, asynchronous
   * - early
     - in
     - Arbiter decision (reference first), asynchronous
   * - wide
     - in
     - Last error beyond the lock window W, asynchronous
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - Register write port, sampled on the rising reference edge
   * - reg_rdata[7:0]
     - out
     - Register read data, combinational from reg_addr
   * - en
     - out
     - Bias enable
   * - band[2:0]
     - out
     - Ring and pump band, 0 is the fastest
   * - trim[5:0]
     - out
     - Pump trim, two's complement
   * - inject_en
     - out
     - Injection enable, changes on a falling reference edge
   * - pump_en
     - out
     - Pump enable, changes on a falling reference edge
   * - preset
     - out
     - Loop filter preset, the inverse of pump_en

The module parameters COUNT_CYCLES (64) and MARGIN_COUNTS (5) set the band search. A band
is taken when its count reaches COUNT_CYCLES + MARGIN_COUNTS, that is 69 of 64, with the
ring at least 7.8% fast at the preset. One count is 1.6%, and elaboration fails where
MARGIN_COUNTS is below 3, so one count is never more than a third of the margin. Both
values must be set again from the ring's simulated drift over temperature (section 8).

4.2 Registers
-------------

The registers below are written on the rising reference edge while reg_we is high. BAND
and TRIM accept writes in manual mode only, and a written band or trim reaches the
outputs only at the next restart, never in closed loop. Every register resets to 0, and
addresses 5 to 7 read 0.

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
     - 0 lock, 1 loss_of_lock (sticky, write 1 to clear), 2 no_band, 3 trim_done,
       7:4 state
   * - COUNT
     - 4
     - Last band-search count, held at 255 where it is larger

4.3 States
----------

The sequencer starts at BIAS when CTRL.enable is written from 0 to 1. The states and
their codes in STATUS are listed below, with their length in reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 14 8 60 18

   * - State
     - Code
     - Action
     - Cycles
   * - IDLE
     - 0
     - Everything off, preset on
     - 
   * - BIAS
     - 1
     - Bias on, pump and injection off, preset on
     - 32
   * - BAND
     - 2
     - Binary search from band 4 for the slowest band whose count reaches the
       threshold, 8 settling cycles and one count each step, a fourth count of band 0
       where the search ends there
     - 3 or 4 × 72
   * - ACQUIRE
     - 3
     - inject_en rises on the first falling edge, pump_en rises and preset falls on the
       next one, lock after 64 consecutive cycles with wide low, counted from the
       fourth cycle
     - At most 512
   * - TRIM
     - 4
     - Successive approximation of trim from offset binary 100000, 24 settling and 16
       voting cycles a bit, a bit kept when early wins more than 8 of 16 votes
     - 240
   * - LOCKED
     - 5
     - Lock asserted. 4 consecutive cycles with wide high set loss_of_lock and drop
       lock, then restart at BIAS with auto_relock, or qualify lock again as in ACQUIRE
       without it
     - 
   * - NO_BAND
     - 6
     - Band 0 fails the search's own threshold, or ACQUIRE times out. Pump and
       injection off, preset on
     - 
   * - TRIM_FAIL
     - 7
     - The trim search ends at either end of the code range, where balance may lie
       beyond it. The loop stays closed at that code with lock and trim_done low
     - 

A higher trim code bleeds more current into vctl, which moves the lock point earlier,
so a bit is kept while early reports a late ring. This follows the sign of the trim DAC
in the charge pump cell, where a positive code sources into vctl. A slowest band that is
still too fast at the bottom of the control window shows as an ACQUIRE time-out, because
the logic has no other view of the control voltage. In manual mode BAND and TRIM are
applied at the end of BIAS, the search and the trim are skipped, and LOCKED follows
ACQUIRE with trim_done low.

5. Real-number model
====================

The model in model/ is a set of event-driven SystemVerilog blocks around the real
mdll_ctrl, at a time unit of 1 fs. Its parameters come from model_params.svh, which the
model bench's characterisation writes for each corner into its own run folder. The
tables are interpolated linearly in vctl and temperature, and outside the characterised
window from 0.7 V to the preset every table holds its end value. At a corner that itself
lies at −40 °C (ff) or 125 °C (ss) the share of that end table is held at 0, which keeps
the interpolation from dividing by zero.

5.1 Equations
-------------

The blocks and their equations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Equation
   * - ring
     - Half period 1 / (2·f(band, v_bias, T)), with v_bias following vctl through one
       pole of TAU_BIAS. A band switch scales the rest of the running half period.
       With sel high the ring's own eighth edge t_own is replaced by
       t_inj = t_own + s(t_own − t_ref), where s is the injected edge's shift of the
       fixture tables inject_skew_s and inject_shift_s, interpolated in skew and
       between the two tables' output frequencies. s follows a late reference in full
       beyond the latest skew and holds its value beyond the earliest. A reference
       more than SKIP_S ahead of t_own (mixed as a share of the output period) is
       skipped: the next half period starts at t_own + SKIP_SHIFT_S, the phase is
       carried, and the cycle is counted in the run's skipped column.
   * - detector
     - e = t_fb − t_refb of the gated edges, flip-flops held in reset while inject_en
       is low, reset T_RST_S after the later edge, edges ignored for T_BZ_S. The net
       pump time n(e') is the fixture table pump_skew_s, pump_net_s, mixed by the
       output frequency that the detector times from refb, and grows as \|e'\| plus a
       constant beyond its ends. Up time D + n/2 and down time
       D − n/2 while \|n\| < 2D, the leading switch alone for n beyond.
       e' = e − LOCK_S − extra + D·(isnk − isrc)/(isrc + isnk), so the untrimmed lock
       point is the detector's own, LOCK_S at that frequency. The charge is
       delivered D/2 after the later edge. early = e > ARB_OFFSET_S, random within
       0.1 ps of it, wide = \|e\| > W_S, both captured on the reset.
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
every comparison while locked, 8 output edges between compared edges (injected or
skipped) while locked, exactly one compared edge a reference cycle while locked and never
two, no pump charge while pump_en is low, and no change of vctl from the pump or the
trim current while pump_en is low.

model/mdll_run.sv is the run harness. It is compiled with
``iverilog -g2012 -I <parameter folder> -o <out> model/*.sv rtl/*.sv`` and takes the
reference and its options as plusargs. It prints one line a reference cycle after enable,
with the cycles that the window skipped, and a final line with their total.

5.2 Parameters
--------------

The parameters of model_params.svh and the characterisation runs that measure them are
listed below. Every characterisation run is a transistor run of the schematic at the
model bench's corner.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Parameter
     - Meaning
     - Measured by
   * - VPRESET
     - Preset of the loop filter
     - Loop filter simulated at the corner
   * - ring_hz
     - Ring frequency by temperature, band and control voltage
     - Free-running ring with its next stages' input gates, 5 control voltages from
       0.7 V to the preset in every band, at the corner's temperature and at −40 and
       125 °C with the same process and supply
   * - TAU_BIAS
     - Pole from vctl to the starving current
     - Ring frequency after a 20 mV step of vctl, band 0
   * - isrc_a, isnk_a
     - Pump up and down currents
     - Pump at the same control voltages in every band
   * - TRIM_A
     - Current into vctl per trim code
     - Pump at the 640 MHz operating point
   * - C_LOOP
     - Capacitance on vctl
     - AC run of the whole MDLL at 1 MHz, idle with the preset off, mean over the
       control voltages
   * - D_S, T_RST_S, T_BZ_S
     - Delay cell D, reset delay, blind zone
     - Detector with its pump and bias, edges placed at skews of −60 to 1000 ps
   * - W_S
     - Lock window of the wide flag
     - Same run. The bench stops where wide does not turn from narrow to wide once
   * - BETA_320, BETA_640
     - Share of a refb shift at the mux output
     - Detector bench fixture at skews of 0, ±10 and ±20 ps, at each reference
   * - inject_skew_s, inject_shift_s
     - Injected edge against the ring's own edge, over the injected comparisons
     - Same fixture, with further skews of 0.27, 0.23, 0.2, 0.155, 0.077, 0.038,
       −0.038, −0.077, −0.13, −0.2 and −0.27 of an output period, at each reference
   * - SKIP_S, SKIP_SHIFT_S
     - Skew beyond which the window passes the ring's own edge, and that edge's
       place against the own edge
     - Same fixture. A comparison is skipped where the refb branch's select is low
       at the mux output's edge. Where the far skews hold both kinds, two further
       runs of three skews each split the bracket in four. 0 where no reference up
       to 2.6 stage delays early was skipped
   * - pump_skew_s, pump_net_s
     - Net pump charge over the mean pump current, against the error from the
       charge's zero crossing
     - Same fixture, every comparison, at each reference
   * - LOCK_S
     - Detector lock point at trim 0 (fb − refb where the net charge crosses zero)
     - Same fixture, at each reference
   * - ARB_OFFSET_S
     - Arbiter balance point (fb − refb)
     - Same fixture, at the higher reference. The bench stops where early does not
       flip once
   * - T_BIAS_S
     - Bias start-up time
     - Bias and pump from en until ibias and vbuf have settled to 1% and 10 mV

The characterised figures from one model bench run at each corner
(``signoff sim signoff/presample_clock.toml model --corner NAME --samples 0``,
schematic) are listed below. The drift is the largest change of ring frequency over
−40 to 125 °C at fixed band and vctl, over the whole window and at the preset alone, and
the drift margin adds one count of the band search.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Preset
     - 1.255 V
     - 1.193 V
     - 1.319 V
   * - Capacitance on vctl
     - 2.89 pF
     - 3.24 pF
     - 2.56 pF
   * - Bias pole TAU_BIAS
     - 7.74 ns
     - 9.50 ns
     - 5.73 ns
   * - Trim current per code
     - 6.61 nA
     - 8.09 nA
     - 6.08 nA
   * - Pump mismatch, largest over bands and window
     - 2.2%
     - 1.8%
     - 2.5%
   * - D, t_rst, blind zone
     - 198, 543, 736 ps
     - 278, 737, 977 ps
     - 152, 425, 577 ps
   * - Wide flag window
     - 175 ps
     - 290 ps
     - 115 ps
   * - Injection share β, 320 and 640 MHz
     - 1.01, 1.03
     - 1.02, 1.06
     - 1.01, 1.02
   * - Untrimmed error at the mux, 320 and 640 MHz
     - 9.5, 4.3 ps
     - 2.3, 0.1 ps
     - 52.6, −0.3 ps
   * - Bias start-up
     - 70 ns
     - 86 ns
     - 30 ns
   * - Drift over temperature, window and preset
     - 21.2%, 3.5%
     - 30.6%, 9.3%
     - 14.7%, 14.7%
   * - Drift margin (drift_margin_pct)
     - 22.7%
     - 32.2%
     - 16.2%

Note that these detector times differ from the detector bench's (section 6.2), which
reads D, t_rst and t_on on the detector's own nets at the comparison nearest lock inside
the closed fixture. The model bench times isolated edge pairs on the detector and pump
alone.

6. Results
==========

6.1 Sign-off run
----------------

The figures of the sign-off run of this revision (``.ci/run`` on a clean clone of commit
42a9680 on six cores, detector extracted, 3.2 pF loop capacitor, trim bits as single
devices, loop at 1/100 of the output period with a truncation error factor of 14) are given
in the README beside those of commit 215b6f6 (schematic, 2.8 pF), with each bench's CPU time.
Against the run of commit 6a7250a, whose closed loop ran at ngspice's factor of 7, the loop's
figures moved by up to 0.8 ps, 0.3 dB and 0.3 point (section 7.1), and the other rows' figures
in the README are unchanged. The lock transient in plots/lock_transient.png is drawn by
scripts/plots.py from the tt loop run of that CI run (loop_cycles.csv). Section 6.9
compares the detector's own figures schematic against extracted. Sections 6.2 to 6.7 give
earlier runs on the schematic, each with its commit or guard, and their figures differ
from the sign-off run's where the guard, the divider or the detector's netlist differed.

6.2 Detector
------------

The detector bench was first rerun after the guard moved to stage 2, once at each corner
without mismatch (``signoff sim signoff/presample_clock.toml detector --samples 0``,
schematic), outside the CI run. The injection share β is one less the slope of the mux
output's delay after refb against the skew, the guard's lead is the time by which the
guard rises ahead of refb at lock, and the margins are D − t_on and t_rst − 30 ps − D.
The figures are listed below for the 80 MHz and 40 MHz references in that order.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Band
     - 2, 7
     - 0, 4
     - 4, 7
   * - Injection share β
     - 1.034, 1.007
     - 1.056, 1.015
     - 1.022, 1.019
   * - Guard's lead on refb
     - 301, 753 ps
     - 281, 712 ps
     - 326, 820 ps
   * - Error before trim
     - 6.8, 9.6 ps
     - 0.0, 2.2 ps
     - 0.2, 56.3 ps
   * - Error after trim
     - 0.2, 2.9 ps
     - 3.7, 2.2 ps
     - 0.2, 1.0 ps
   * - Trim step at the mux output
     - 1.75, 3.31 ps
     - 1.87, 3.66 ps
     - 1.70, 3.95 ps
   * - Trim range less error before trim
     - 47.4, 92.9 ps
     - 57.8, 111.2 ps
     - 52.4, 66.2 ps
   * - D, both channels
     - 208 ps
     - 290 to 291 ps
     - 159 to 160 ps
   * - t_rst
     - 408 to 411 ps
     - 552 to 555 ps
     - 319 to 328 ps
   * - t_on
     - 145 to 149 ps
     - 197 to 200 ps
     - 105 to 110 ps
   * - D − t_on, least
     - 58 ps
     - 90 ps
     - 49 ps
   * - t_rst − 30 ps − D, least
     - 170 ps
     - 231 ps
     - 129 ps
   * - CPU time of the run
     - 118 s
     - 101 s
     - 177 s

Two mismatch samples at each corner (``--samples 2``, of which five ran the earlier set
of six skews) gave an injection share of 100.0 to 101.9%, errors after trim of 0.1 to
10.4 ps, errors before trim of 0.1 to 42.9 ps, a trim range at least 29.1 ps beyond the
error before trim, D − t_on of at least 36.4 ps and t_rst − 30 ps − D of at least
134 ps. At ff the 40 MHz reference locks with 55 ps of detector error, so that run needs
a further fixture run for skews around lock, and mismatch runs need one where the
arbiter's balance falls outside the skews. The CPU times were taken with up to eight
workers sharing the machine. Before the change, the same bench at tt gave trim steps of
0.45 ps at 80 MHz and 2.94 ps at 40 MHz, because only part of a refb shift reached the
mux output.

The guard was then moved to n4 through the fast taper, later withdrawn (failure note
"Ring: the guard from n2 let a quarter-cycle early pulse die at ff"),
and the bench was run once more at each corner without mismatch, with the divider's clear on rising fb but
before its count hold, outside the CI run. The figures below are for the 80 MHz and
40 MHz references in that order.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Band
     - 1, 7
     - 0, 4
     - 4, 7
   * - Injection share β
     - 0.897, 1.004
     - 0.881, 0.992
     - 0.984, 1.023
   * - Guard's lead on refb
     - 44, 197 ps
     - 30, 166 ps
     - 83, 230 ps
   * - Error before trim
     - 2.9, 9.3 ps
     - 0.6, 1.7 ps
     - 0.7, 56.0 ps
   * - Error after trim
     - 0.2, 2.8 ps
     - 3.7, 1.7 ps
     - 0.7, 0.8 ps
   * - Trim step at the mux output
     - 1.52, 3.25 ps
     - 1.57, 3.54 ps
     - 1.65, 3.94 ps
   * - Trim range less error before trim
     - 44.2, 91.5 ps
     - 48.0, 108.1 ps
     - 50.5, 66.2 ps
   * - CPU time of the run
     - 126 s
     - 113 s
     - 174 s

6.3 Ring
--------

The ring bench gives the drift margin m, the band steps against their bound R − 2·m·f
and the timing of the mux's pulse-width guard. The figures below come from one
``signoff sim`` run of the ring bench at each corner (schematic, no mismatch). m is the
largest frequency change over −40 to 125 °C at fixed vctl and band, at 0.7 V, mid-window
and the top of the window, plus one count of the band search. The guard figures are the
worst over the bench's 8 bands and 9 control voltages in free running, in ps and in
stage delays (a tenth of the output period). The release margin runs from the guard's
rise to the mux output's fall, and the time by which the guard's rise comes ahead of the fb rise that
the mux passes, negative where the guard rises later and so times the mux output.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Drift margin m
     - 22.43%
     - 31.98%
     - 12.82%
   * - Least bound less step, share of f
     - −24.72%
     - −53.08%
     - 3.366%
   * - Guard release margin
     - 124.3 ps, 1.01
     - 173.3 ps, 1.12
     - 80.38 ps, 0.884
   * - Guard lead over fb
     - −81.9 ps, −0.728
     - −93.49 ps, −0.655
     - −82.07 ps, −0.982
   * - CPU time of the bench, of it the drift runs
     - 672 s, 225 s
     - 610 s, 296 s
     - 724 s, 298 s

The step rule is not met at tt and ss, as the failure note "Ring: band steps larger than
their drift bound" explains. The guard rises after the fb edge at every corner in free
running, so the release margin holds little more than the mux's own fall delay. The
model bench's drift margin (section 5.2) is taken over all five of its control voltages
and differs from m above, most at ff (16.2% against 12.82%).

The tuning curves in plots/tuning_curves.png are drawn by scripts/plots.py (``make ring``)
and were last drawn from the ring bench at tt of the two-core CI run of commit e533793,
before the guard and divider changes of this revision.

The bench now counts two periods a point and loads the ring with the detector's input
gates (section 7.1). Its CPU time in one ``signoff sim`` run a corner (schematic, no
mismatch, with other runs sharing the machine) is compared below with the sign-off run
of commit 786d3b4 and with a run of the earlier bench at tt on the same day.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - CPU time, of it the drift runs
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Earlier bench, sign-off run of commit 786d3b4
     - 706.3 s, 281.4 s
     - 658.0 s, 270.2 s
     - 771.1 s, 246.6 s
   * - Earlier bench, same day as the runs below
     - 755.6 s, 256.4 s
     - not run
     - not run
   * - This bench
     - 289.4 s, 120.4 s
     - 278.7 s, 111.4 s
     - 330.7 s, 92.5 s

Against that sign-off run, every frequency figure of these runs moved by at most 0.17%
(a band step at ff) and the guard times by at most 0.1 ps. The drift figures moved by
at most 0.08 points, the band-step bounds by at most 1.24 MHz (0.10% of the band's
frequency, ff) and the least bound less step by at most 0.1 points. Each K moved by at
most one unit in its third digit.

6.4 Charge pump
---------------

The charge pump was characterised on its own by the pump bench, in one run of
``signoff sim signoff/presample_clock.toml pump`` at each corner on the schematic,
outside the CI run. The table below gives its worst figures over every band from 0.6 V
to 50 mV above the simulated preset, with band 0's pump current and trim current at the
preset.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Corner
     - Preset
     - Up and down mismatch (≤ 5%)
     - vbuf − vctl (≤ 10 mV)
     - Icp, band 0
     - Trim at −32 and +31, band 0
   * - tt, 27 °C, 1.8 V
     - 1.255 V
     - 2.33%
     - 2.20 mV
     - 41.9 µA
     - −412 and +370 nA
   * - ss, 125 °C, 1.71 V
     - 1.193 V
     - 1.97%
     - 2.79 mV
     - 39.3 µA
     - −361 and +328 nA
   * - ff, −40 °C, 1.89 V
     - 1.319 V
     - 2.59%
     - 1.99 mV
     - 48.9 µA
     - −512 and +452 nA

The mismatch is largest in band 7 and the buffer offset in band 0 at every corner. The
sinks' unit is 7 to 12% larger than the sources' unit over the bands and corners, so
code −32 draws 10 to 15% more current than code +31 supplies.

Every trim bit and every unit chain of the trim reference is one device of the bit's whole
width, drawn as fingers of w = 8 µm at l = 1.1 µm, where they were repeated w = 2, l = 4
units. The kit's mismatch terms go with the device's gate area, so a bit keeps the
statistics of its units (the sigma of one unit falls by 5% for the PMOS and 9% for the NMOS
with the larger finger area). The models choose their bin by the total width and evaluate
it at the finger width, and fingers of 8 µm, wider than the widest bin, give the same
current per width for 1 to 32 fingers. The sinks' copy runs 8 units into a diode of 9, and
the switches of sink bits 2 to 4 widen with their current, because the kit's corner shift
of the threshold depends on a device's total width and moved the 16-unit bits by up to
1.5% at ff. The table below gives the trim before and after the change, from the pump
bench at commit f618f94 and at commit bc5d41b (band 0, step as the range over 63 codes,
schematic pump), with the steps between adjacent codes from an operating point at each code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step before
     - Step after
     - Range before
     - Range after
     - Adjacent steps after, in units
   * - tt, 27 °C, 1.8 V
     - 12.41 nA
     - 12.55 nA
     - −412.2 to 369.7 nA
     - −404.2 to 383.6 nA
     - 0.983 to 1.032
   * - ss, 125 °C, 1.71 V
     - 10.94 nA
     - 10.96 nA
     - −361.4 to 327.7 nA
     - −353.0 to 337.5 nA
     - 0.988 to 1.042
   * - ff, −40 °C, 1.89 V
     - 15.31 nA
     - 15.65 nA
     - −512.3 to 452.3 nA
     - −510.6 to 475.0 nA
     - 0.952 to 1.059

The pump now holds 76 transistors where it held 171 (doc/failures/charge_pump_trim_geometry.md).

6.5 Loop on the model
---------------------

The model bench locks the model at 40 and 80 MHz and steps the reference phase at cycle
900, by +2 ps in one run and by −2 ps in another. The bandwidth is the −3 dB point of
the response from reference phase to ring frequency, normalised at DC. Each cycle's
injected move is taken from the characterised injection table at the run's reference,
and the two responses are averaged, because the detector's gain and the injection share
both bend within a few picoseconds of the lock point with the detector extracted (failure
note on the 320 MHz bandwidth). A lock counts only with 8 output edges in each of the
last 16 cycles. The band search runs from 40 to 80 MHz in 1 MHz steps and at the
corner's two no-band references, and a reference passes when the band it locks in
reaches it at every temperature from −40 to 125 °C inside the control window. The
temperature ramps run over 2000 reference cycles each way, at 40 and 80 MHz and at the
references that locked highest and lowest in their bands.

The figures below come from the model bench of the sign-off run of commit 0ab45cb, and are
figures of the model on parameters characterised with the detector extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Tref/bw at 320 MHz (15 to 60)
     - 21.87
     - 20.71
     - 17.33
   * - Tref/bw at 640 MHz (15 to 60)
     - 9.74
     - not read
     - 13.0
   * - α at 320 and 640 MHz
     - 0.141, 0.136
     - 0.150, 0.104
     - 0.185, 0.111
   * - β at 320 and 640 MHz
     - 0.893, 0.312
     - 0.814, 0.222
     - 0.884, 0.442
   * - Capacitance on vctl
     - 3.30 pF
     - 3.69 pF
     - 2.92 pF
   * - Cold start at 40 and 80 MHz (≤ 20 µs for the slower)
     - 14.72, 7.28 µs
     - 14.80, 8.18 µs
     - 14.75, 7.20 µs
   * - Band search misses (0)
     - 0
     - 2
     - 5
   * - Losses of lock in the ramps (0)
     - 0
     - 2
     - 3
   * - Random jitter estimate (≤ 8 ps)
     - 2.37 ps
     - not run
     - not run
   * - CPU time of the bench
     - 460 s
     - 362 s
     - 445 s

At 640 MHz the injection share is 0.22 to 0.44, so the loop is nearly second order and its
bandwidth is wider than Tref/15 (bandwidth_640 is open and follows the injection share).
At ss the locked model rings by several picoseconds at 640 MHz, so the mirrored step cycle
shows −0.91 of its step and no bandwidth is read there. The band search misses and the
losses come from the ring's temperature drift, which exceeds the band search's margin of 5
counts in 64, as the failure note "Ring: temperature drift beyond the band search's margin"
describes.

6.6 Random jitter estimate
--------------------------

ngspice has no periodic noise analysis, so the random jitter is an estimate from
simulated sensitivities and device noise, not a measured jitter. model/noise_budget.py
takes the ring's impulse sensitivity function (ISF) at the mux output n1 and at n2 from
50 charge kicks of 2 fC in one transient of the free-running ring, compared with the
same run unkicked. ref_in is clocked in both runs, and 50 further kicks on the refb
replicas' outputs r4 and refb, spread over the reference edge, give the refb delay per
charge. Every node is then held at 24 points of one ring period and at 16 points of the
reference edge, and .noise of the current into n1, n2, r4 and refb is run device by
device. The mux's reference branch is simulated at the points where n1 falls, with the
select swapped and refb held at fb's level, so that it passes the edge in place of the
fb branch. Thermal noise is weighted by the square of the ISF, and flicker and
bias-line noise by the ISF itself, summed along the edge and, for the bias lines, over
the five stages and the two replicas.

The loop acts on every source through its periodic response. The mux output keeps
1 − β of each cycle's error fb − refb, and the pump corrects the ring's period by α of
it, so the error follows z² − (2 − α − β)·z + (1 − β). α is taken at the model's lock
point at 640 MHz from the characterised ring, pump and loop capacitor, and β and D come
from the same characterisation (section 6.5). A refb delay is seen by the detector and
passed with the share β, while a delay in the mux's reference branch moves the output
alone. The pump's net noise acts for D each cycle and the trim current for the whole
cycle. vbuf is loaded by the devices that it drives in the netlist, the detector's two
vbuf switches with the idle pump outputs behind them, and it is sampled onto the pump
outputs' capacitance at every turn-on.

The parts below come from the model bench, ``signoff sim signoff/presample_clock.toml
model --corner tt_027C_1v80`` on commit 91f922d, with the ring, pump and bias on the
schematic and the detector extracted. The ring ran in band 1 at 640.1 MHz with
α = 0.157, β = 1.08 and D = 294.8 ps. Parts add in power, and plots/phase_noise.png
shows the phase noise of the same run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - Jitter, 10 kHz to 40 MHz
   * - Ring stages
     - 0.56 ps
   * - Ring V-to-I and bias lines
     - 2.22 ps
   * - Reference path (refb replicas and the mux's reference branch)
     - 0.21 ps
   * - Pump and trim into vctl
     - 0.27 ps
   * - vbuf sampled by the pump outputs
     - 0.23 ps
   * - Total, estimate (limit 8 ps, budget 5 ps)
     - 2.32 ps

The bias lines dominate because their flicker noise reaches every stage at once. The
loop removes it below its bandwidth, and the injection every reference cycle limits what
accumulates above it. The same run printed a white period jitter of 376 fs for the ring,
and 175 fs and 113 fs for the refb delay and the mux's reference branch. The noise
budget took 77 s of CPU in that run, and the whole model bench 485 s against its budget
of 250 s, which stays open in signoff/pending (bench_cpu). The reference source, the
detector's gates and the clock buffer are not in the estimate, and every plain stage is
taken to carry the noise found at n2.

6.7 Logic bench
---------------

The results below come from ``signoff sim signoff/presample_clock.toml logic --corner
tt_027C_1v80 --samples 0`` on commit 5524aac, that is from the model with the
characterised typical parameters of that revision in tests/cases/model_params_tt.svh
(section 7.1), which hold the fixture tables of the injected edge and the pump's net
time.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Case
     - Check
     - Result
   * - lock_40mhz, lock_60mhz, lock_80mhz
     - LOCKED with trim_done, expected band, lock within 720 cycles, error within one
       trim step of the arbiter's balance
     - Bands 7, 3, 1 at 0.976, 0.933, 0.933 V, lock after 587, 583, 580 cycles, error
       0.44, −4.75, −4.08 ps, trim steps 7.83, 3.46, 1.87 ps
   * - no_band_fast, no_band_slow
     - NO_BAND, never locked, pump and injection off, for references 5% above band 0 at
       the preset and 5% below band 7 at 0.7 V
     - NO_BAND after band 0 counted 61 (116.719 MHz), and after the ACQUIRE time-out in
       band 7
   * - trim_out_of_range
     - Pump offset of +100 ps (reference early), beyond the trim's reach, ends in
       TRIM_FAIL, never locked
     - Missed, NO_BAND after the ACQUIRE time-out, 208 ps left at 1.255 V, never locked
   * - trim_out_of_range_late
     - Pump offset of −100 ps (reference late), beyond the trim's reach, ends in
       TRIM_FAIL, never locked
     - TRIM_FAIL at code −32, −39 ps left
   * - phase_jump_relock, sticky_loss_of_lock
     - A 5 ns late reference step sets loss_of_lock and restarts, the loop locks again,
       the flag clears only on a written 1, no assertion failure
     - Relocked after 2 restarts, 0 assertion failures, the flag sticky as required
   * - acquire_phase_00 to 15, acquire_phase_cover
     - ACQUIRE entered at 16 ring phases a sixteenth apart, each locks
     - All lock after 580 cycles, widest gap 0.063 ring cycles
   * - count_at_threshold, count_below_threshold
     - A count equal to the threshold takes the band, one below rejects it, with each
       reference set for exactly 69 or 68 div periods of band 2 in the window
     - Band 2 at 69 (76.471 MHz), band 1 after 68 (77.595 MHz)
   * - count_slip_lost, count_slip_extra
     - One lost or extra div edge during a band count, still locks
     - Band 1 after 68, band 2 after 69, both locked
   * - register_access, manual_mode
     - Read-back of every register, writes ignored outside manual mode, a written band
       applied only at a restart
     - Met
   * - Logic bench
     - failures
     - 1
   * - Reset test
     - unknown_outputs, every input unknown or random until release, 600 cycles after
     - 0

trim_out_of_range misses because the guard passes under a tenth of an early skew at
640 MHz, so a loop held early by the offset never settles and ACQUIRE times out
(failure note "Logic bench: an early pump offset ends in NO_BAND"). It follows the
injection share and is listed under logic_bench in signoff/pending.

The planted fault tests/faults/logic_band_compare.patch turns the band search's
comparison from ≥ into >. Applied to a copy with the clear on rising fb, it made
count_at_threshold a miss and the bench printed failures = 1 against 0 for the clean
copy, and the sign-off run of commit a7be16f caught it (faults check passed).
Since trim_out_of_range misses, logic_bench fails without the fault as well, so the
faults check can no longer judge it (two-core CI run on commit 5524aac), and the fault
is listed in signoff/pending until the case passes.

6.8 Dead zone and detection range
---------------------------------

The pfd and detector_range benches hold the detector, pump and bias alone, with refb
and fb from bench drivers at 80 MHz and vctl held at each corner's 640 MHz lock point
(band 1 at 0.931 V at tt, band 0 at 1.002 V at ss and band 5 at 1.251 V at ff, from the
noise_budget bench). Each comparison's net charge is the current into the vctl source
over one reference period. The dead zone is the widest probe from the balance point, at
0.5 ps steps up to 3 ps, whose net charge has the wrong sign or is under half the line
of the slope fitted from 10 to 50 ps. The balance point is the zero crossing of the
charge, which lies up to 1.2 ps from the fitted line's zero, because the line is
steeper than the charge near balance and the two sides differ by a few percent. The
blind zone is how far short of a whole period the charge of a held phase offset first
fails the same test against the line through the origin fitted from an eighth to half a
period, which follows the gain of one beyond D. The figures below are schematic figures
from ``signoff sim signoff/detector.toml pfd --corner C --samples 0`` and
``signoff sim signoff/presample_clock.toml detector_range --corner C --samples 0`` on
commit fafef5f.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt 27 °C 1.8 V
     - ss 125 °C 1.71 V
     - ff −40 °C 1.89 V
   * - Dead zone (limit 1.5 ps)
     - 0 ps
     - 0 ps
     - 0 ps
   * - Balance point, fb after refb
     - 5.50 ps
     - −3.24 ps
     - −5.01 ps
   * - Slope from 10 to 50 ps
     - 0.0459 fC/ps
     - 0.0594 fC/ps
     - 0.0451 fC/ps
   * - Blind zone, fb early and late
     - 766, 750 ps
     - 1012, 992 ps
     - not run
   * - Linear range (stretch, at least 3.95π at ss)
     - 3.755π
     - 3.676π
     - not run
   * - CPU time, pfd and detector_range
     - 118 s, 99 s
     - 111 s, 99 s
     - 100 s

The blind zone follows the reset. In a comparison at tt with fb 20 ps late, rstn falls
396 ps and rises again 777 ps after fb, because the reset waits for the delay cell D
once on its way in and again on its way out, so an edge within about 0.77 ns of the
previous lagging edge is lost. The stretch row is not met (failure note
detection_range.md). With the maximum step halved to 50 ps at tt the balance point
moved by 0.011 ps and the dead zone stayed at 0.

6.9 Schematic against extracted detector
----------------------------------------

The table below gives the figures that moved when the drawn detector replaced its
schematic. The extracted figures come from ``.ci/run`` on a clean clone of commit 5863426
(every row, 10 mismatch samples where the row asks for them) and the schematic ones from
the sign-off run of commit 215b6f6, except where a row names its own run. The delays are
from the detector bench at tt without mismatch, schematic and extracted, on commit
1f4172e, and the detector's power from the pfd bench at tt (its own supply, 80 MHz,
probes within 3 ps of balance), schematic and extracted, on commit 39e2dd7, which adds that
figure.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic
     - Extracted
   * - Dead zone, tt, ss, ff (pfd)
     - 0, 0, 0 ps (commit fafef5f)
     - 0, 0, 0 ps
   * - Balance point of the detector with its pump, tt, ss, ff (pfd)
     - 5.50, −3.24, −5.01 ps (commit fafef5f)
     - −5.05, −18.59, −20.13 ps
   * - D, reset time, switch turn-on, tt
     - 208, 397, 144 ps
     - 293, 709, 229 ps
   * - Blind zone and linear range, ss (detector_range)
     - 992 to 1012 ps, 3.68π (commit fafef5f)
     - 1722 to 1730 ps, 3.45π
   * - Static phase error after trim, 30 samples
     - 0.30 to 19.96 ps
     - 0.14 to 19.09 ps
   * - Lock error, tt and every corner
     - 6.28 ps, 6.28 to 10.08 ps
     - 9.76 ps, 9.76 to 28.97 ps
   * - Reference spur at 640 MHz
     - −53.9 to −38.8 dBc
     - −46.1 to −34.0 dBc
   * - Power of the analog blocks, tt
     - 3.58 mW
     - 3.69 mW
   * - Detector power at 80 MHz, tt (ss, ff)
     - 114 µW
     - 208 µW (193, 223 µW, CI run of commit ba065f6)
   * - Cell area, wiring capacitance (signoff's lvs and pex figures)
     - —
     - 5,635 µm², 603 fF

The wiring slows every path of the detector by 40 to 80%, and the balance point moved
by 10 to 15 ps, which the trim takes up. The lock error at ss and ff grew from about
10 to 25 to 29 ps and the spur at ss rose by 4.8 dB, with 2 dB left to its limit. The
model's response to a +10 ps step no longer settled at the step, so its bandwidth is now read
from a ±2 ps pair, and the loop capacitor went from 2.8 to 3.2 pF for the extracted detector's
larger gain near lock (section 6.5).
The detector's power nearly doubled, from its wiring and the doubled input inverters,
and is 6% of the whole.

6.10 Closed loop at 320 MHz
---------------------------

``make loop-320`` runs the loop bench with a 40 MHz reference at tt, with the same stimulus as at
640 MHz: the ring 3% fast in its band, the hand-over, a quarter-cycle early step at cycle 52 and
104 cycles in all. The table below gives its figures (``signoff sim signoff/presample_clock.toml
loop_320 --corner tt_027C_1v80`` on the code of commit 42a9680, detector extracted, one core
shared with other runs). The lock transient is in plots/lock_transient_320.png. No row of the
specification reads this run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Band
     - 7
   * - Lock error, last 16 cycles
     - 3.80 ps
   * - Output edges in every cycle from the hand-over
     - 8
   * - Reference spur
     - −51.0 dBc
   * - Power
     - 2.56 mW
   * - Step response, model against transistors
     - 9.14%
   * - CPU, characterisation for the model included
     - 1078 s

The error comes within 11 ps of its final level by cycle 25 from −741 ps at the first
comparison, and within 5 ps about 20 cycles after the step (loop_cycles.csv of that run).

6.11 Logic through the OpenROAD flow
------------------------------------

mdll_ctrl is synthesised, placed and routed by the stock ORFS flow on sky130hd (flow/run.sh,
configuration and constraints in flow/). The flow repairs the slow and fast corners together,
and the logic_flow bench then times the routed design at each of them in its own OpenROAD
session, with OpenRCX parasitics and a 5% derate. The slow corner is the kit's slowest Liberty,
ss at 100 °C and 1.60 V with maximum RC, and the fast corner ff at −40 °C and 1.95 V with
minimum RC. The kit's Liberty has no 125 °C view, so the top 25 °C of the range is not timed.

The constraints time the reference at 80 MHz with a 40% high phase, because inject_en, pump_en
and preset change on the falling edge, and every control into the analog blocks must settle
within 4 ns of the edge that launches it. div clocks only the Gray counter of its own edges and
is timed at 5 ns, because the band search counts it while the ring runs free up to about
1.2 GHz. The Gray count crosses into a two-flip-flop synchroniser within one div period, and
early, wide and rst_n enter synchronisers within 2 ns. The register port has input and output
delays of 30% of the period.

The table below gives the bench's figures in the clean-clone CI run of commit 42a9680 on six
cores, the same as `signoff sim signoff/presample_clock.toml logic_flow` gave at commit d23e080
on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 0.262 ns
   * - Worst setup slack, fast corner
     - 1.685 ns
   * - Worst hold slack, fast corner
     - 0.071 ns
   * - Worst hold slack, slow corner
     - 0.225 ns
   * - Routing DRC, antenna violations, unrouted nets
     - 0, 0, 0
   * - Die
     - 118 by 118 µm (13,924 µm²)
   * - Cell area
     - 8,615 µm²
   * - Standard cells, fill and tap cells excluded
     - 781
   * - Power at tt, 25 °C, 1.8 V
     - 1.42 mW

Power is taken with the reference and div at 80 MHz and every other input at 0.1 transitions
a reference cycle, beside 3.69 mW for the analog blocks at 640 MHz (section 6.1). The worst hold
slack is the removal check of the synchronised reset at the fast corner. The bench took 175 s of
CPU in that CI run (207 s in the run at d23e080), most of it in pin access and detailed routing (failure note "Logic flow: CPU time
of the first cut").

7. Verification
===============

The benches are command benches of the sign-off configuration. Each transistor bench
writes plain ngspice decks around the corner's header and netlist, runs few ngspice
processes and changes points by alter, and prints its figures as name = number. The
ring, clock_out, detector, detector_range, pfd, pump, model and loop benches also print their CPU time as cpu_s. The
measurement code in scripts/ has its own tests in tests/. The
benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Bench
     - Content
     - Prints
   * - ring
     - The ring with the detector's input gates, the real divider, clock buffer and
       0.5 pF, 8 bands by 9 control voltages from 0.7 V to the loop filter's simulated
       preset. The same
       process reruns every band at 0.7 V, mid-window and the top of the window at the
       two of −40, 27 and 125 °C that the corner does not hold. Every grid point also
       gives the guard's rise, the mux output's fall and the fb rise ahead of it.
     - cover_low_mhz, cover_high_mhz, overlap_min_pct, preset_v, each band's frequency
       at the preset, step_reach, drift_margin_pct, band steps and bounds,
       band_step_margin_min_pct, guard_margin, guard_lead, K at every point
   * - clock_out
     - Ring, buffer and 0.5 pF free running near 320 and 640 MHz, 10 mismatch samples
       a corner
     - duty_pct, frequency, band, vctl, ring and buffer power
   * - detector
     - Detector, pump, divider, loop filter, bias, clock buffer and the ring opened
       after stage 3, at 80 and 40 MHz, single ring edges placed against the reference
       (section 7.1)
     - static and untrimmed error, trim code, step, range and cover, beta,
       injection_pct, guard_margin_ps, D, t_rst, t_on and their margins
   * - detector_range
     - Detector, pump and bias with refb and fb from bench drivers at 80 MHz and vctl
       held at the corner's 640 MHz lock point. Each phase offset is held for two
       periods and the second is integrated, with fb's edges placed after refb's for a
       positive offset and before them for a negative one. Offsets of an eighth to
       three quarters of a period and 1 ns, 0.5 ns and 0 short of a whole period are
       swept each side, then bisected to 4 ps where the charge first fails
       (section 6.8)
     - slope_fc_per_ps, blind_zone_neg_ps, blind_zone_pos_ps, linear_range_pi
   * - pfd
     - The same fixture in the detector's own configuration (signoff/detector.toml),
       with each comparison following one at a nearby offset. The straight line
       through ±10 and ±50 ps, the balance point from two comparisons either side of
       its zero, then twelve probes 0.5 to 3 ps either side of the balance point
       (section 6.8)
     - line_zero_ps, balance_ps, slope_fc_per_ps, fit_residual_ac, dead_zone_ps,
       detector_power_uw (the detector's own supply over the probes)
   * - divider_clear
     - The whole MDLL with vctl held at the 640 MHz lock point, the pump off and the
       reference at an eighth of the free ring's frequency, stepped a quarter output
       cycle early in its fifth cycle
     - clear_margin_steady_ps, clear_margin_ps (end of the count clear to the next
       falling fb edge)
   * - pump
     - Four copies of the pump on one vctl, one for each state of the detector's
       switches, with bias cell and loop filter preset. vctl steps from 0.6 V to 50 mV
       above the simulated preset in 20 mV levels of 2 µs for every band, and the trim
       current at codes −32 and +31 is read at the preset
     - pump_match_pct, buffer_offset_mv, Icp, mismatch, offset and trim current of
       every band
   * - model
     - Characterisation of every block into model_params.svh (section 5.2), then the
       model around mdll_ctrl in Icarus: cold start and a 10 ps reference phase step at
       40 and 80 MHz, the band search and temperature ramps (section 6.5). At tt it also
       runs the noise budget at the model's 640 MHz lock point
     - The characterised figures, ref_per_bw, alpha, cold_start_us,
       band_search_misses, drift_losses, rj_ps at tt
   * - noise_budget
     - The model bench's characterisation at 80 MHz, band and vctl for 640 MHz from its
       tables with the band search's margin, α there, then the random jitter estimate of
       section 6.6 with that α and the characterised β and D. It has no row of its own,
       because the specification's row is the model bench's figure
     - rj_ps and its parts, noise_alpha, noise_beta, noise_d_ps
   * - loop
     - Band search and start voltage on the ring with its next stages' input gates,
       then the whole MDLL for 104 reference cycles at 80 MHz from the band state with
       the ring 3% fast, hand-over on the falling edges of cycles 2 and 3, a
       quarter-output-cycle early reference step at cycle 52, figures over cycles 88 to
       103. The model then runs on the same reference, band, start voltage and step,
       with parameters characterised by the same run at the loop's band and vctl
     - Edges per cycle from cycle 4 on, step_edges_min, step_edges_max, lock_error_ps,
       spur_dbc, power_mw, step_agreement_pct, CPU times
   * - loop_320
     - The loop bench at 40 MHz (320 MHz), ``make loop-320``, with no row of its own
     - As loop
   * - logic
     - The self-checking bench tb/mdll_tb.sv around the model and the reset test
       tb/mdll_reset_tb.sv in Icarus, with no corner of the PDK
     - Every case with PASS or MISS, failures, unknown_outputs

7.1 Bench notes
---------------

Every clock and control input reaches the IP through a two-inverter driver of kit
devices. The vctl fixture of the detector bench is a measurement source that takes the
place of the loop capacitor's voltage so that the pump's charge can be integrated, and
it holds no other analog node. In the detector bench, inject_en is raised just before
each burst's last falling fb edge and dropped a quarter period after the comparison, so
the divider raises sel on that edge as it does on the eighth, without the seven idle
ring cycles in between. Each comparison gets one burst of ring cycles through stages 4
and 5, at seven skews from −20 to 20 ps. One further run adds skews where mismatch puts
the arbiter's balance beyond them or between two skews more than 7 ps apart, or where
lock lies so far off that no skew is within 10 ps of lock ± 20 ps. The lock point comes
from a straight line fitted to the net charge per reference period, the trim step from
the trim current at two operating points, the arbiter's balance point from early read
at the next reference edge, and the error from the mux output. The trim search runs bit
by bit on those figures. β is fitted over lock ± 20 ps, and D, t_rst and t_on are read
at the comparison nearest lock.
The fixture is expanded once a sample and kept in one ngspice process in pipe mode,
where band, vctl and the three stimuli change by alter for each reference and further
run. The operating point at trim code 0 is the transient's first point, which equals a
separate operating point to all printed digits.

The ring bench starts every point from the same bubble and counts two periods of fb
from its first crossing after 2 ns. The ring has not settled by then, because its
frequency falls by about 0.1% a period at first and settles over some 30 ns. Two
periods therefore read up to 0.15% above five (ff, band 0 at 0.7 V), and the count
still starts at 2 ns.
With inject_en and sel low the detector holds still, and its two input gates stand in
for it. At tt they gave the ring's frequency within 0.003% of the whole detector's, where
the loads of ring_free gave up to 0.36% less. Every drift run after band 0 is bounded
around the grid's frequency times the drift ratio of the band before. The runs are
listed in the failure note "Ring bench: CPU time over its share of CI".

In the ring bench, moving the temperature by option temp in the running process gave
the same frequency to six digits as a deck started at that temperature (the ring with
its next stages' input gates, band 0 at 1.0 V, tt, −40 and 125 °C).

The loop bench counts output edges from half an output period before the output edge
of each reference edge, with that delay taken from the 8 settled cycles before the
step. A count between the reference edges themselves would move an edge into the next
cycle whenever the early step lands near an output edge. The step response is the error
of the 32 cycles after the step cycle less the mean error of the 8 cycles before it.
Agreement is the largest difference between the model's response and the transistors'
response as a share of the largest transistor response, and a unit test requires two
responses whose α differs by 30% to fail. The model's step cycle is counted from its own
first comparison, because its bias state runs ahead of its hand-over. The bench's cpu_s
includes the characterisation runs.

The transistor loop uses trap with a maximum step of 1/100 of the output period (15.6 ps
at 640 MHz). The table below compares the two maximum steps at tt on the same netlists
(`signoff sim signoff/presample_clock.toml loop --corner tt_027C_1v80`, detector extracted,
3.2 pF loop capacitor, commit f618f94 with the step changed, both runs started together on
the shared design machine). The smaller step changes no figure by more than 1 ps, 1 dB or 1
point, and was kept until now only because it cost little more.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Lock error
     - Spur
     - Power
     - Step agreement
     - Time points
     - ngspice analysis
   * - 1/200 of the output period
     - 9.53 ps
     - −45.92 dBc
     - 3.690 mW
     - 5.50%
     - 172,308
     - 1356 s
   * - 1/100 of the output period
     - 9.62 ps
     - −45.74 dBc
     - 3.692 mW
     - 5.46%
     - 117,601
     - 1288 s

A third fewer time points saved only 5% of the analysis time, because most of it goes to the
steps that the ring's, divider's and detector's edges force whatever the maximum step.

Those edge steps are set by the truncation error check, and the closed run sets its factor
(trtol) to 14 in place of ngspice's 7, which lets each step near an edge be about 1.4 times
longer. The table below compares the two at the three corners. The runs at 7 are the loop
benches of the clean-clone CI run of commit 6a7250a on six cores, and the runs at 14 are
`signoff sim signoff/presample_clock.toml loop -j 3` on the code of commit ae95f47, with
other jobs on the machine. Both are on the same netlists (detector extracted), and the
characterisation runs for the model keep ngspice's factor in both. CPU is the bench's cpu_s,
characterisation included.

.. list-table::
   :header-rows: 1

   * - Corner, factor
     - Lock error
     - Spur
     - Step agreement
     - Time points
     - CPU
   * - tt, 7
     - 9.80 ps
     - −45.74 dBc
     - 5.38%
     - 117,676
     - 1617 s
   * - tt, 14
     - 10.11 ps
     - −46.01 dBc
     - 5.36%
     - 90,339
     - 867 s
   * - ss, 7
     - 26.26 ps
     - −33.95 dBc
     - 9.01%
     - 100,243
     - 1295 s
   * - ss, 14
     - 26.51 ps
     - −34.00 dBc
     - 8.88%
     - 86,589
     - 725 s
   * - ff, 7
     - 25.29 ps
     - −43.51 dBc
     - 10.99%
     - 137,176
     - 1817 s
   * - ff, 14
     - 26.06 ps
     - −43.21 dBc
     - 11.27%
     - 99,846
     - 1007 s

No figure moved by more than 0.8 ps, 0.3 dB or 0.3 point, and power by under 0.004 mW. At
14 the run writes within 9% of the 83,200 points that the maximum step alone sets, so the
edges no longer set most of its time. The first comparison after the hand-over moved by up
to 5 ps of its −333 to −381 ps, and the ff trajectory shows about ±1 ps from cycle to cycle
where the run at 7 showed ±0.5 ps. The factor stays at 7 in every other bench, because the
detector's and the model's figures moved further (section 7.2).

The run's length comes from the trajectories of the same three runs at 1/100 (step at cycle
56, loop_cycles.csv of each run). The table below gives, for each corner, the first cycle
from which the error stays within 1 ps of its level before the step (mean of cycles 48 to
55), and the number of cycles after the step from which it stays within 1 ps of its level
at the end of the run (mean of cycles 96 to 103).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled before the step, from cycle
     - Settled after the step, cycles
     - Spread over the last 16 cycles
   * - tt
     - 33
     - 30
     - 0.8 ps
   * - ss
     - 43
     - not within 1 ps by cycle 103 (within 2 ps after 38)
     - 8.5 ps
   * - ff
     - 44
     - 36
     - 2.4 ps

ff sets the length. Eight settled cycles ahead of the step need the step at cycle 52, and
the lock figures then start 36 cycles after it, at cycle 88, so the run stays 104 cycles
long with the step moved from cycle 56 to 52. At ss the loop still rings after the step,
with a period of about 16 cycles and ±4 ps around its level in the last 16 cycles, so the
ss lock error (29.8 ps in the run at 1/100 with the step at 56) holds up to 4 ps of the
step's tail. Its injection share at 640 MHz is 0.22, and a weak injection takes the loop's
damping (injection row in signoff/pending). A run long enough to settle ss within 1 ps was
not made.

The logic bench reads tests/cases/model_params_tt.svh, a generated copy of the parameter
file that the model bench's characterisation writes at tt_027C_1v80 from schematic block
simulations. ``make logic-params`` reruns the model bench at that corner and writes the
copy again, with a first line that names the target and the run. The threshold cases set
each reference for a whole number of div periods in the count window, because a window
that holds a fraction of a period counts the whole number below or the one above,
depending on the ring's phase.

7.2 Time-step accuracy of the detector and model benches
---------------------------------------------------------

The detector bench's comparisons were run with the truncation error factor at 3.5, 10 and
14 as well as ngspice's 7, on samples 1 and 2 of each corner
(`signoff sim` on copies of signoff/presample_clock.toml that add trtol to the options, the
code of commit 09d9644, detector extracted). The table below gives the largest change of each
kind of figure against the same samples at 7 in the clean-clone CI run of commit ae95f47 on
six cores, whose detector bench is that of 09d9644. The factor 3.5 was run at tt and ff only.

.. list-table::
   :header-rows: 1

   * - Factor
     - Fixture time points
     - Trimmed error
     - Untrimmed error
     - Injection share
     - Arbiter balance
     - Guard margin
   * - 3.5
     - +36 to +46%
     - 1.47 ps (trim code −19 to −17)
     - 1.02 ps
     - 0.9 points
     - 4.2 ps
     - 0.5 ps
   * - 10
     - −17 to −18%
     - 1.43 ps (trim code −10 to −11)
     - 0.54 ps
     - 1.9 points
     - 0.7 ps
     - 4.9 ps
   * - 14
     - −27 to −33%
     - 1.27 ps (trim code −10 to −11)
     - 0.78 ps
     - 4.2 points
     - 2.6 ps
     - 5.7 ps

The trim code and the arbiter's balance move by a code and by a few picoseconds even at 3.5,
because the trim search's last decision lies within a fraction of a picosecond of the
balance in those samples (section 7.1), so the trimmed error carries about one trim step of
numerical spread at any factor. The injection share and the guard margin at 40 MHz moved
well beyond their spread at 3.5 once the factor passed 7, so the detector bench keeps 7.

The model bench's injection fixture was run at 14 in the same way at the three corners. It cut
the bench's CPU by 20 to 26%, but the 320 MHz bandwidth moved from Tref/21.4 to Tref/24.3 at
tt and from Tref/20.1 to Tref/21.3 at ss, because β at 320 MHz moved from 0.892 to 0.900, so
its characterisation keeps 7 as well.

8. Open items
=============

signoff/pending lists every row that is not met and every part not built, with its
reason. At this revision the logic's flow, the drawn detector and three of the four
planted faults are not built, so the rows that depend on them are open. The stretch row
detection_range is measured and not met (section 6.8).

The guard from n4 through the fast taper holds a quarter-cycle early pulse at every
corner, but it is high only 30 to 44 ps before refb at the 640 MHz lock points at tt and
ss, so β is 0.897 and 0.881 there and the own row injection is open. A guard delay made
of starved stages, which tracks the ring at every corner, is the next step
(guard_window).

The model agrees with the transistors' response to the late reference step within
15.67 and 14.67% of its peak at tt and ss (model_agreement, loop bench at each corner on
commit 5bc7b0a, schematic with the detector extracted), and within 9.05% at ff on commit
6ab63e4. Its detector locks at the detector's own lock point, and its tables are taken at
the loop's band and vctl, with the injected edge's jump at zero skew kept and the net pump
time measured to a quarter output cycle on both sides (failure note "Model: late-step
agreement missed at ss, model locked 16 ps late"). The injected edge and the detector's
net pump time come from fixture tables because the pump's net time jumps beyond about 100
to 280 ps of error, which the earlier fits near lock missed (failure note "Model: step
response far from the transistors'").

The model's own rows band_search and drift_hold are missed, because the ring's drift
over temperature at fixed band and vctl (up to 21, 31 and 15% at tt, ss and ff) exceeds
the search's margin of 7.8% (drift_margin), and the band steps exceed their drift bound
at tt and ss (band_step). The V-to-I's temperature coefficient must come down. Three
converters with a native leg near its zero-TC density on high-poly and n-diffusion halved
the drift at ss and tt but raised it at ff, and each broke the tuning range at ff or band
0's reach at the ss preset, so they were withdrawn (failure note "Ring: temperature drift
beyond the band search's margin").

At the crossing of ss, −40 °C and 1.71 V the trim DAC nearly stops (trim_cold,
doc/crossings.rst). Followers on its gate lines brought it up in about 1 µs, but they
raised the trim step at the mux output by 4.6% at ss, which moved the worst static phase
error sample there from 19.96 to 20.22 ps, so they were withdrawn (failure note "Charge
pump: trim DAC stopped at ss and −40 °C"). The detector bench takes more CPU time a
sample than its aim (detector_cpu).
