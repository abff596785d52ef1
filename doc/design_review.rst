.. ==============================================================================
.. design_review.rst  --  plan review findings and their coverage
.. ==============================================================================

=================================
presample-clock plan review table
=================================

1. Findings
===========

The plan was reviewed twice before design by reviewers who read only the
specification, the locked limits and the plan. Each finding below was worked as a
concrete failing case. The table gives the case, its severity, the fix that the
design carries and the test or run that covers it. A run marked pending stands in
signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A ring whose bare starving device sets its current has a relative gain of
       3.5 to 5 /V, which gives alpha near 1 and an error that changes sign every
       cycle.
     - high
     - Degenerated V-to-I on a native NMOS and a kit poly resistor, so the current
       is nearly proportional to vctl. C is sized from the gain that the ring bench
       measures.
     - Ring bench prints K at every band and control voltage. bandwidth_320 and
       bandwidth_640 are pending on the model.
   * - DR-2
     - With sel low during the band search the detector holds a stale UP, and
       every later reference is paired with the wrong ring edge.
     - high
     - Flip-flops held in reset while inject_en is low, inject_en raised on a
       falling reference edge, sel raised by the divider at the next falling fb
       edge, the count restarted by the injection, pump_en one cycle later.
     - The loop bench starts in the band state and passes the hand-over on the
       falling edges of cycles 2 and 3. The logic bench with 16 entry phases is
       pending.
   * - DR-3
     - A fast refb against the starved fb skews the mux branches by 36 to 80 ps,
       which the arbiter cannot see, and the spur reaches -28.7 dBc.
     - high
     - refb is made by replicas of stages 4 and 5 on the same vctl, band and load,
       and the error is measured at the mux output.
     - static_phase_error on the detector bench, reference_spur on the loop bench.
   * - DR-4
     - A band 0 that is fast only at the top of the window, and binary band steps
       wider than a band's reach below the preset, leave references that no band
       can acquire.
     - high
     - Preset at the top of the window, band 0 at the preset at least 680 MHz at
       the slow corner, band steps at most 0.8 of the reach below the preset.
     - Ring bench prints every band's frequency at the simulated preset and every
       step-to-reach ratio. The band search over 40 to 80 MHz is pending on the
       model.
   * - DR-5
     - A sel cleared from a ring tap needs a logic delay that no corner spread can
       hold, and DN is lost for an early reference.
     - medium
     - sel is cleared by the detector's reset pulse, after both edges. The first
       transistor loop showed that an early reference also cuts the ring's own
       pulse at the mux to a runt, so the mux output may only fall while a
       pulse-width guard taken from stage 2 is high, and the divider's count is
       cleared by every comparison.
     - Quarter-cycle early reference step at cycle 56 of the loop bench, and its
       own rows step_edges_min and step_edges_max, which fail since the guard
       change (failure note "Loop: lock lost after the early reference step with
       the new guard").
   * - DR-6
     - A pump fed from the beta multiplier multiplies the loop-gain spread to about
       2.4.
     - medium
     - Icp is mirrored from a replica of the ring's V-to-I at vctl, with a
       band-coded ratio inverse to the band's stage capacitance.
     - bandwidth_320 and bandwidth_640, pending on the model.
   * - DR-7
     - The phase-step comparison cannot tell a model without a loop from a good
       one.
     - high
     - Step at cycle 56 of 104, response taken after the step less the mean of 8
       cycles before it, normalised to the transistors' own tail.
     - Unit test of the comparison (two responses whose alpha differs by 30% must
       fail). The loop bench runs the model on its own stimulus, and
       model_agreement is pending while the transistor loop loses lock after the
       step.
   * - DR-8
     - About 1,900 separate ngspice runs and a 10 to 26 minute loop exceed the CI
       budget.
     - medium
     - Few ngspice processes a bench, corner and sample, with points changed by
       alter rather than a new netlist. The detector bench places single ring
       edges against the reference on the ring opened after stage 3 instead of
       running the whole ring. The loop bench times its first 10 cycles and prints
       the analysis seconds of the whole run.
     - cpu_first_10_cycles_s, cpu_run_s and the whole bench's cpu_s of the loop
       bench, in the datasheet.
   * - DR-9
     - The blind zone at the slow corner is about 400 ps, so 3.95 pi at 80 MHz is
       out of reach.
     - medium
     - None. The reset path is kept short and the best figure will be reported.
     - detection_range (stretch), pending.
   * - DR-10
     - A three-step search never counts band 0, and half a trim step was miscounted.
     - low
     - Fourth count of band 0, and half a step is 1 ps at 80 MHz.
     - cold_start (stretch, pending on the model). The detector bench prints the
       trim step and range.
   * - DR-11
     - The search leaves the loop locked up to 6% fast near the top of the window,
       so a drift of 5% with temperature or supply after lock needs a control
       voltage above the window.
     - medium
     - Still open. In the sign-off run at this revision the search took band 5 at
       662.5 MHz at ff, 0.5% above its threshold, and the loop locked at 1.254 V under
       a 1.319 V preset, so the case holds.
       The count threshold and band 0's 680 MHz limit must grow by the ring's
       drift over temperature and supply, which the model's drift case will give.
     - Listed in signoff/pending as drift_margin.
   * - DR-12
     - A raw arbiter output flips back when sel clears and is read by the logic on
       a later reference edge, so every trim decision agrees and the code runs to
       its end.
     - high
     - The detector captures the arbiter's decision when its reset pulse fires and
       holds it until the next comparison.
     - The detector bench reads early at the next rising reference edge, where the
       logic samples it, after every comparison, and takes the arbiter's balance
       point for its trim search from those readings.
   * - DR-13
     - The preset divider follows the supply, so at 1.71 V band 0 can count below
       the search threshold for an 80 MHz reference.
     - medium
     - The ring, detector and loop benches take the preset voltage from the loop
       filter simulated at each corner, and the ring bench sweeps the window up to
       it. The pump bench sweeps the pump and buffer from 0.6 V to 50 mV above the
       same preset.
     - preset_v and the preset frequencies of the ring bench at every corner, and
       the own rows pump_match and buffer_offset on the pump bench.

       it. The pump and buffer are not yet characterised above 1.25 V.
     - preset_v and the preset frequencies of the ring bench at every corner. The
       pump above 1.25 V is listed in signoff/pending as preset_window.
   * - DR-14
     - The guard, n4 through one small inverter into 45 fF, rose after the compared
       edge, so the mux output followed the ring and only 0.21 to 0.50 of a refb
       shift reached it at 640 MHz. The loop rang.
     - high
     - The guard is n2 through three skewed inverters, with equal dummy loads on
       every other stage output. Both mux branches are unchanged.
     - Own row injection (β at least 0.9 at 320 and 640 MHz) on the detector bench
       at every corner with mismatch. The loop at tt now acquires without
       overshoot, but loses lock after its quarter-cycle step through the divider's
       count clear (DR-20).
   * - DR-15
     - A trim that reaches the mux output reduced by β made the trimmed error worse
       than the untrimmed one at ss.
     - medium
     - Full injection (DR-14). The bench checks that the trim reaches the untrimmed
       error at the mux output.
     - The detector bench prints the untrimmed and trimmed error of both references
       in every run, the trim step and range at the mux output, and trim_cover_ps,
       the range less the untrimmed error.
   * - DR-20
     - Where D exceeds t_rst both pump pulses end at the reset and the detector's
       gain of 2 is lost.
     - high
     - D and the reset path are built from the same gates, and the reset waits one
       more delay cell D.
     - The detector bench prints D of both channels, t_rst and t_on at every corner
       and sample, with the margins D − t_on and t_rst − 30 ps − D. The
       divider_clear bench prints the time from the end of the count clear to the
       next falling fb edge with a quarter-cycle early reference. It is negative at
       tt and ss, and listed in signoff/pending as divider_clear_ss.
