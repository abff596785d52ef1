.. ==============================================================================
.. design_review.rst  --  review findings and their coverage
.. ==============================================================================

================================
presample-clock design review
================================

1. Plan review
==============

The plan was reviewed before design by reviewers who read only the specification, the
locked limits and the plan, and again after the first closed loop and after the plan's
changes. Each finding was worked as a concrete failing case. The table below gives the
case, its severity, the fix that the design carries or the reason for none, and the test
or run that covers it. An item named in the last column stands in signoff/pending until
it is met or built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A ring whose bare starving device sets its current has a relative gain of 3.5
       to 5 /V, which gives α near 1 and an error that changes sign every cycle.
     - high
     - Degenerated V-to-I on a native NMOS and a kit poly resistor, so the current is
       nearly proportional to vctl. C is sized from the gain that the ring bench
       measures.
     - The ring bench prints K at every band and control voltage. On the model,
       Tref/bw is 24.3 to 37.0 at 320 MHz at every corner, and 28.2 (tt) and 39.0 (ff)
       at 640 MHz. bandwidth_640 has no figure at ss and is pending.
   * - DR-2
     - With sel low during the band search the detector holds a stale UP, and every
       later reference is paired with the wrong ring edge.
     - high
     - Flip-flops held in reset while inject_en is low, inject_en raised on a falling
       reference edge, sel raised by the divider at the next falling fb edge, the count
       restarted by the injection, pump_en one cycle later, manual band writes only
       through a restart.
     - The loop bench starts in the band state and passes the hand-over on the falling
       edges of cycles 2 and 3, and acquires at every corner. The logic bench enters
       ACQUIRE at 16 ring phases, and every case locks.
   * - DR-3
     - A fast refb against the starved fb skews the mux branches by 36 to 80 ps, which
       the arbiter cannot see, and the spur reaches −28.7 dBc.
     - high
     - refb is made by replicas of stages 4 and 5 on the same vctl, band and load, and
       the error is measured at the mux output.
     - static_phase_error on the detector bench. reference_spur on the loop bench is
       pending.
   * - DR-4
     - A band 0 that is fast only at the top of the window, and binary band steps wider
       than a band's reach below the preset, leave references that no band can
       acquire.
     - high
     - Preset at the top of the window, band 0 at the preset at least 680 MHz at the
       slow corner, band steps at most 0.8 of the reach below the preset.
     - The ring bench prints every band's frequency at the simulated preset and every
       step-to-reach ratio. The model bench's band search over 40 to 80 MHz misses none
       at tt, 6 at ss and 4 at ff (band_search pending).
   * - DR-5
     - A sel cleared from a ring tap needs a logic delay that no corner spread can
       hold, and DN is lost for an early reference.
     - medium
     - sel is cleared by the detector's reset pulse, after both edges. An early
       reference also cut the ring's own pulse at the mux to a runt, so the mux output
       may only fall while a pulse-width guard taken from stage 2 is high, and the
       divider's count is cleared by every comparison.
     - The quarter-cycle early reference step at cycle 56 of the loop bench and its own
       rows step_edges_min and step_edges_max, which fail since the guard change
       through F-1.
   * - DR-6
     - A pump fed from the beta multiplier multiplies the loop-gain spread to about
       2.4.
     - medium
     - Icp is mirrored from a replica of the ring's V-to-I at vctl, with a band-coded
       ratio inverse to the band's stage capacitance.
     - bandwidth_320 and bandwidth_640 on the model. The model bench prints α at its
       320 and 640 MHz lock points at every corner, 0.133 to 0.211 where it locks.
       bandwidth_640 is pending.
   * - DR-7
     - The phase-step comparison cannot tell a model without a loop from a good one.
     - high
     - Step at cycle 56 of 104, response taken after the step less the mean of the 8
       cycles before it, normalised to the transistors' largest response.
     - A unit test of the comparison, in which responses whose α differs by 30% must
       fail. The loop bench runs the model on its own stimulus and prints
       step_agreement_pct. model_agreement is pending while the transistor loop loses
       lock after the step.
   * - DR-8
     - About 1,900 separate ngspice runs and a 10 to 26 minute loop exceed the CI
       budget.
     - medium
     - Few ngspice processes a bench, corner and sample, with points changed by alter.
       The detector bench places single ring edges on the ring opened after stage 3.
       The loop bench times its first 10 cycles.
     - cpu_first_10_cycles_s, cpu_run_s and cpu_s of the loop bench, given in the
       datasheet's verification section and the failure note on the CI time. ci_time
       is pending.
   * - DR-9
     - The blind zone at the slow corner is about 400 ps, so 3.95π at 80 MHz is out of
       reach.
     - medium
     - None. The reset path is kept short and the best figure will be reported.
     - detection_range (stretch), not met. The detector_range bench reads 3.676π at
       ss (blind zone 1012 ps) on the schematic, and the model bench 977 ps.
   * - DR-10
     - A three-step search never counts band 0, and half a trim step was miscounted.
     - low
     - Fourth count of band 0 in the logic, and half a step is 1 ps at 80 MHz.
     - cold_start (stretch) on the model, 14.75 µs at tt and 14.85 µs at ff, no figure
       at ss, pending. The detector bench prints the trim step and range.
   * - DR-11
     - The search leaves the loop locked up to 6% fast near the top of the window, so a
       drift with temperature or supply after lock needs a control voltage above the
       window.
     - medium
     - A drift margin in the search, 5 counts in 64 (7.8%). The drift it must cover is
       larger than that at ss and ff (F-2).
     - Own rows band_search and drift_hold on the model, met at tt and missed at ss and
       ff. band_search, drift_hold and drift_margin are pending.
   * - DR-12
     - A raw arbiter output flips back when sel clears and is read by the logic on a
       later reference edge, so every trim decision agrees and the code runs to its
       end.
     - high
     - The detector captures the arbiter's decision when its reset pulse fires and
       holds it until the next comparison.
     - The detector bench reads early at the next rising reference edge, where the
       logic samples it, and takes the arbiter's balance point for its trim search
       from those readings.
   * - DR-13
     - The preset divider follows the supply, so at 1.71 V band 0 can count below the
       search threshold for an 80 MHz reference.
     - medium
     - The benches take the preset from the loop filter simulated at each corner, and
       the ring bench sweeps the window up to it. The pump bench sweeps the pump and
       buffer from 0.6 V to 50 mV above the same preset.
     - preset_v and the preset frequencies of the ring bench at every corner, and the
       own rows pump_match and buffer_offset on the pump bench, met at every corner.
   * - DR-14
     - The guard, n4 through one small inverter into 45 fF, rose after the compared
       edge, so only 0.21 to 0.50 of a refb shift reached the mux output at 640 MHz,
       and the loop rang.
     - high
     - Open. A guard from n2 reached β of 1.0 but failed F-4, and n4 through a fast
       taper reached 0.88 to 1.0 but put the static phase error over 20 ps with
       mismatch (F-7). The guard is back to n4 through its small inverter. A guard delay
       built from starved stages is the next step.
     - Own row injection (β at least 0.9 at 320 and 640 MHz) on the detector bench at
       every corner with mismatch, pending with guard_window.
   * - DR-15
     - A trim that reaches the mux output reduced by β made the trimmed error worse
       than the untrimmed one at ss.
     - medium
     - Full injection (DR-14), and the trim range checked against the untrimmed error
       at the mux output.
     - The detector bench prints the untrimmed and trimmed error of both references in
       every run, the trim step and range at the mux output, and trim_cover_ps, the
       range less the untrimmed error.
   * - DR-16
     - The sign-off run needs about 90 minutes on a machine of two cores before the
       model, the logic, its flow, the drawn detector and the faults are added.
     - medium
     - KLU and alter in every bench, the detector bench on the opened ring, a loop
       maximum step of 1/200 of the output period, and the loop's rows first in the
       locked limits so its runs start first.
     - .ci/run on a clean clone limited to two cores took 90 minutes. Every bench
       prints cpu_s. ci_time and detector_cpu are pending.
   * - DR-17
     - Nothing checks the dead zone that the detector's technique removes.
     - low
     - The drawn detector's own configuration has one row, the dead zone at most
       1.5 ps at every corner on the extracted cell, probed in 0.5 ps steps up to
       3 ps.
     - That row. The pfd bench reads 0 ps at every corner on the schematic and on the
       extracted cell (``signoff run signoff/detector.toml`` on commit 5863426).
   * - DR-18
     - Complex poles set in below β = 0.67, not 0.5, and a weak injection fails
       bandwidth_640 on a correct model.
     - high
     - Threshold corrected, β ≥ 0.9 kept, the guard released at least one starved edge
       (about 310 ps at ss) before the compared edge, with the margin printed.
     - Own row injection, with β of 1.007 to 1.056 on the schematic without mismatch
       and injection_pct of 100.0 to 101.9% over two mismatch samples a corner. The
       guard leads by 281 to 290 ps at ss (ring_guard_margin). bandwidth_640 and the model
       fault (fault_circuit_model) are pending.
   * - DR-19
     - A drift margin that holds the supply term leaves no band for 77 to 80 MHz at
       ss.
     - high
     - m taken over temperature at the corner's process and supply, with the supply
       static, because the preset and the count both follow vdd.
     - band_search and drift_hold on the model at every corner, both pending. With the
       ring bench's m, band 0 at the ss preset counts as fast only up to 65.3 MHz
       (drift_margin_size).
   * - DR-20
     - Where D exceeds t_rst both pump pulses end at the reset and the detector's gain
       of 2 is lost.
     - high
     - D and the reset path are built from the same gates, and the reset waits one more
       delay cell D.
     - The detector bench prints D of both channels, t_rst and t_on at every corner
       and sample, with the margins D − t_on and t_rst − 30 ps − D. The clear margin is
       covered under F-1 (divider_clear_ss).
   * - DR-21
     - Fixed no-band references of 37 and 83 MHz fall inside a band at some corner, so
       they cannot end in NO_BAND at every corner.
     - high
     - Each corner's no-band references taken from the measured extremes, 5% above the
       fastest band at the preset and 5% below the slowest at 0.7 V, and NO_BAND
       entered on the search's own threshold.
     - band_search on the model at every corner includes the corner's two no-band
       references (pending). The logic bench's no_band_fast and no_band_slow cases end
       in NO_BAND (tt, characterised parameters).
   * - DR-22
     - The band-step rule ignores the drift margin, so a reference just below band 1's
       margin takes band 0 and has no room left when the die cools.
     - medium
     - Each step at most R − 2·m·f, printed by the ring bench, and drift_hold run at
       the references that lock highest and lowest in their bands.
     - The ring bench's least bound less step is −24.72% at tt, −53.08% at ss and
       3.366% at ff on the schematic (band_step pending). drift_hold is pending.

2. Later findings
=================

The findings below came from the benches of this revision. They are listed in the same
form as the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F-1
     - With the guard from stage 2 a reference a quarter output cycle early is injected
       in full, and the first falling fb edge after it comes before the divider's count
       clear has ended. The clear erases that edge, sel rises one edge late and the
       transistor loop loses lock after its early step at every corner.
     - high
     - The count is cleared on the first rising fb edge after both, half an output
       period from every counting edge, and sel is decoded one state earlier. The
       model's divider follows the same gates.
     - The divider_clear bench gives 239, 114 and 329 ps from the clear to the nearest
       counting edge at tt, ss and ff in the step cycle (schematic, no mismatch). The
       loop holds its step at every corner with 8 edges in every cycle (own rows
       step_edges_min and step_edges_max), and the logic bench's phase_jump_relock
       case passes.
   * - F-2
     - The ring's frequency at fixed band and vctl changes over −40 to 125 °C by up to
       21.2%, 30.6% and 14.7% at tt, ss and ff (model bench, schematic), beyond the
       band search's margin of 7.8%. Bands chosen at ss and ff cannot reach the
       reference inside the window at every temperature.
     - high
     - None yet. The ring's temperature coefficient must come down where the loop
       operates, or the search's margin and the band steps must cover the drift.
     - The ring bench's drift_margin_pct and band_step_margin_min_pct, and the model
       bench's band_search and drift_hold (drift_margin, drift_margin_size, band_step,
       band_search and drift_hold pending).
   * - F-3
     - At ss the band search takes band 0 for 76 to 80 MHz, 12 to 17% fast at the
       preset for 76 to 79 MHz and 11% for 80 MHz. The model then locks 76 to 79 MHz
       with nine output edges a reference cycle and drives vctl to the supply at
       80 MHz.
     - high
     - The nine-edge lock came from the model's old count clear (F-1). With the clear on
       rising fb the model locks at ss from 40 to 80 MHz with 8 edges a cycle.
     - The model bench at ss, which counts a lock only with 8 output edges in each of
       the last 16 cycles. bandwidth_640 at ss is met (32.5 on the model).
   * - F-4
     - With the guard from n2 a quarter-cycle early reference at ff was passed when the
       ring's own pulse was only about 2.5 stage delays wide, and both pulses died in
       the starved stages. The transistor loop lost lock after its step at ff (531 ps).
     - high
     - The guard was taken from n4 again, so the pulse is more than three stage delays
       wide at every corner (first through a fast taper, F-7, now through its small
       inverter).
     - The loop holds its step at every corner in the sign-off run. The own row
       injection and the open item guard_window are pending.
   * - F-5
     - With the count cleared only on rising fb, the count left by free running decided
       the first falling edge after the first injection. Where it held state 2, sel
       rose again while refb was high and injected twice (logic bench, 60 MHz, model
       on the characterised tt parameters).
     - high
     - The count is held at zero from inject_en until the first both clears the start
       flag, in the transistor divider and in its model.
     - The logic bench's lock and hand-over cases on the characterised tt parameters,
       and the loop bench's hand-over at every corner.
   * - F-6
     - At ss, −40 °C and 1.71 V the trim DAC gave −0.19 nA at code −32 in band 0,
       against −361 nA at ss 125 °C, so the trim could not act there. Its two unit
       gate lines were set by plain diodes on about 50 and 36 nA and took about 30 µs
       to come up, and the bench's fallback operating point left them short.
     - medium
     - Withdrawn. Each gate line driven by a native follower from its reference drain,
       damped by a 0.13 pF capacitor, brought the DAC up within 1 µs (scratch decks at
       tt, ss 125 °C, ff −40 °C and ss −40 °C), but it raised the trim step at ss by
       4.6% and the worst static phase error sample from 19.96 to 20.22 ps (two-core
       CI run on commit 5524aac). The DAC is back on its plain diodes.
     - With the followers the pump bench completed at the four crossings and the three
       sign-off corners (schematic, no mismatch, commit 5d168da). Open as trim_cold.
   * - F-7
     - With the guard from n4 through a fast taper, mismatch put the static phase error
       after trim at up to 25.6 ps at tt and 23.3 ps at ss (sign-off run at commit
       a7be16f, 10 samples a corner), over 20 ps. The trim nulls the arbiter, and the
       worst samples held 18 to 30 ps of arbiter offset and a further 29 to 48 ps
       between the detector's view and the mux output.
     - high
     - The guard went back to n4 through its small inverter, under which the row was met
       (0.0 to 18.5 ps). β then falls to 0.21 to 0.50 at 640 MHz (DR-14).
     - static_phase_error on the detector bench, 10 samples at every corner.
   * - F-8
     - The model injected an early reference almost in full and took the pump's net
       time as 2e up to D. The transistors hold an early reference until the guard
       rises, so a 360 ps early edge moves the injected edge by only 52 ps at 640 MHz
       and tt, and their net pump time jumps to about |e| + 320 ps beyond 100 ps of
       error. The model's step response missed the transistors' by 79.7 to 81.0%.
     - high
     - The model takes the injected edge and the net pump time from tables measured
       on the detector fixture over a quarter output cycle of skew at its corner.
     - model_agreement on the loop bench at every corner (5.75, 8.85 and 5.97%, loop
       bench runs on the model's branch, schematic).
   * - F-9
     - With those tables, a pump offset that holds the reference 100 ps early leaves
       the loop with almost no proportional path at 640 MHz. The model never settles,
       and the logic leaves ACQUIRE on its time-out for NO_BAND instead of reaching
       TRIM_FAIL. It never reports a lock.
     - medium
     - None. It follows the injection share (DR-14).
     - The logic bench's trim_out_of_range case (listed miss, logic_bench pending),
       and trim_out_of_range_late, which holds the reference late and passes.
   * - F-10
     - Three V-to-I converters with the native leg near its zero-TC density on
       high-poly and n-diffusion cut the drift margin m at tt and ss but not at ff,
       where the stages slow down when hot, and each broke band 0's reach at the ss
       preset or tuning_low at ff.
     - high
     - Withdrawn. The converter must track the process against the stages, or the
       stages must be starved harder, or band 0 must reach further at the ss preset.
     - The ring and model benches (failure note on the ring's temperature drift).
       F-2 stays open, and band 0 at ss, −40 °C, 1.71 V runs at 653.7 MHz at the
       preset (crossing_reach).
   * - F-11
     - The first drawing of the detector, one pair of rows 205 µm long, put 10 to
       56 fF of wiring on its nets and doubled D, the reset and the switch turn-on.
       Its first fix in five bands left the arbiter's halves unequal (a 13.1 fF, b
       16.5 fF), and the arbiter's balance point moved by up to 47 ps with mismatch
       at ss, so a trimmed error reached 36.7 ps.
     - high
     - Five bands with the down band mirroring the up band, the arbiter drawn as two
       mirror-image halves about the gap where a and b arrive, short stubs, and the
       input inverters doubled to drive their wiring.
     - static_phase_error on the detector bench with the detector extracted (0.56 to
       19.09 ps at ss over 10 samples, commit 10b199e), and the failure note on the
       detector layout's wiring.
