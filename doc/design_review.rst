.. ==============================================================================
.. design_review.rst  --  review findings and their coverage
.. ==============================================================================

================================
presample-clock design review
================================

1. Plan review
==============

The plan was reviewed before design by reviewers who read only the specification, the
locked limits and the plan. It was reviewed again after the first closed loop, after the
plan's changes, after the logic, the model and the drawn detector had landed, after the
flow and the CPU work, and on the injection window's revised plan. Each finding was worked as a
concrete failing case. The table below gives the case, its severity, the fix that the
design carries or the reason for none, and the test or run that covers it. An item named
in the last column stands in signoff/pending until it is met or built. A fix marked open
names the open item or the later revision that holds it.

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
     - bandwidth_320 and bandwidth_640 on the model at the three corners, and the
       loop_gain bench's rows at ss, −40 °C and ff, 125 °C. Over every crossing of
       supply and temperature α on the blocks is 0.129 to 0.229 (F-12).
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
   * - DR-23
     - A level guard must rise inside a window about 60 ps wide to hold a quarter-cycle
       early pulse and still inject in full, and it is built of gates whose delay
       against a stage delay moves 2:1 over the corners.
     - high
     - An edge-qualified injection window (ring_window) in place of the guard. The rise
       of out samples sel, skip low and refb low into a regenerating latch whose two
       nodes drive the mux select through one sized driver each, and the rise of n2
       after the injected edge clears it while refb and fb are both high. A reference
       already high at the sample is not injected, and the ring's own edge passes. The
       select settles in 1.55 stage delays at ss, over the 1.4 aimed at, and leads refb
       by 102 ps at lock.
     - The window bench (``make window``) places references 1.9, 2.3 and 2.5 stage
       delays early at 640 MHz. At tt, ss and ff the first was injected and the others
       skipped, the narrowest injected pulse on n1 was 3.11 stage delays at ff with fb
       at 97% of the supply, and every cycle held 8 edges (schematic with the detector
       extracted, no mismatch, failure note on the injection window's select, sample and
       clear). In the same note the detector bench gave injection_pct of 101.2 to
       104.2% over two mismatch samples at tt and ss. The row injection at 10 samples a
       corner, bandwidth_640 and the loop's step_edges_min and step_edges_max have no
       figures on the window yet (injection and bandwidth_640 pending).
   * - DR-24
     - With full injection the trim nulls the arbiter and not the injected edge, and
       mismatch put the static phase error at up to 25.6 ps.
     - high
     - Open. Search B, which measures the jump through the ring on skipped injections
       and sets the code 2·c1 − c0, is not built. The window has the skip input it
       needs, which every bench holds low. It comes with the revision of the
       skipped-injection trim.
     - static_phase_error with mismatch, the detector bench printing c0, c1 and the
       final code of every sample, and the logic bench's trim cases, after that revision.
       The detector bench prints search A's trim_code today.
   * - DR-25
     - The ring's drift at fixed band and vctl comes mostly from the V-to-I at tt and
       ss and from the stage at ff, with opposite signs at ss and ff.
     - high
     - Open. The V-to-I is unchanged since the converters of F-10 were withdrawn, and
       the ring bench does not yet print the ring's drift at a fixed current. A
       converter forced to vctl/R on a kit resistor that cancels the stage's mean
       drift, and the stage's own drift at ff, are left to a later revision.
     - The ring bench's drift_margin_pct and band steps, band_search and drift_hold on
       the model, and the crossings. The finding is held by drift_margin, band_step,
       band_search and drift_hold in signoff/pending.
   * - DR-26
     - The drawn detector's reset passes D on its way in and again on its way out, and
       the blind zone at ss reaches 1.72 ns.
     - medium
     - Open. The reset still waits one more cell D after both and is released only
       after that delayed copy falls. A reset pulse that passes D once, switch drivers
       sized for their extracted load and a cell of abutted mirrored rows are left to
       a later revision.
     - dead_zone, the detector bench's on_margin_ps and reset_margin_ps,
       detection_range and the loop's spur at every corner. detection_range reads
       3.446π at ss with the detector extracted (blind zone 1722 to 1730 ps, CI run of
       commit 5863426), held by blind_zone in signoff/pending.
   * - DR-27
     - The sign-off run adds up to about 13,300 CPU seconds, beyond what CI on two
       cores can run.
     - high
     - The loop at a maximum step of 1/100 of the output period and a truncation error
       factor of 14, each bit and reference chain of the trim DAC as one multi-finger
       device, and shorter band-search runs on the ring, clock_out and detector
       benches. Every bench prints cpu_s.
     - .ci/run on a clean clone under taskset -c 0,1 took 4458 s (74.3 minutes) on
       commit 42a9680, the benches' own CPU adding up to 8,622 s. The margin to
       75 minutes was not held on a busier machine, and the loop's second step came
       after that run. ci_time, detector_cpu and bench_cpu are pending.
   * - DR-28
     - The logic bench stopped after 31 of its 32 cases, so no_band_slow was never
       judged, and its parameter file dated from before the detector was drawn.
     - high
     - Every case declares its name at time zero and the testbench prints their count.
       The bench fails on a missing, extra or repeated case. ``make logic-params``
       writes the parameter file under a header that names the run, the commit, the
       extracted and schematic cells and a digest of the sources.
     - logic_bench judged 32 of 32 cases with 0 failures on the extracted detector's
       parameters (commit 2a72083, failure note on the logic bench's dropped case).
       The unit tests test_missing_case_fails and test_extra_case_fails, and
       test_parameter_file_matches_its_sources, which fails once the sources no longer
       match the header's digest.
   * - DR-29
     - The noise budget dropped the carried (1 − β) share, used the design α, assumed
       the pump buffer's load and scaled the reference path's noise from the ring's.
     - medium
     - In part. The model bench runs the budget at its own 640 MHz lock point with the
       α and D it measured there. The carried share is not in the budget, vbuf's load
       is still an estimated capacitor, and the reference path's noise is still taken
       from the ring's n1 and n2. These parts are not listed in signoff/pending.
     - random_jitter on the model bench at tt, 2.37 ps with the detector extracted
       (CI run of commit 42a9680), an estimate. The datasheet's parts table comes from
       ``make noise`` at α = 0.18, not from the sign-off run.
   * - DR-30
     - The pump_en assertion and the bandwidth fit's range check could hardly fail, the
       model bench substituted a lock window and an arbiter offset that it could not
       measure, and the pfd bench took its operating point from schematic runs.
     - low
     - The model asserts that the pump delivers no charge, and that neither the pump
       nor the trim current moves vctl, while pump_en is low. The bandwidth fit takes
       its step cycle from the stimulus. The model bench stops where wide does not turn
       from narrow to wide once or early does not flip once. The pfd bench still takes
       band and vctl from a table of the noise budget's schematic lock points, which is
       open and not listed in signoff/pending.
     - Unit tests with a planted wrong input: test_a_detector_that_ignores_pump_en_fails
       and test_trim_current_that_passes_the_preset_fails on patched copies of the
       model, test_bandwidth_refuses_a_wrong_step_cycle and
       test_injection_figures_weak_share_and_no_flip. The model bench measured lock
       windows of 525, 750 and 360 ps at tt, ss and ff (failure note on the model's
       lock window).
   * - DR-31
     - The trim DAC drives vctl in every cycle while search B pumps on one comparison
       in two, so 2·c1 − c0 leaves most of the error (28.6 of 30 ps for an untrimmed
       offset of 30 ps).
     - high
     - Open. The trim current still flows into vctl in every cycle. Steering it into
       vbuf in the cycles whose comparison does not drive the pump, in the DAC and in
       the model, comes with search B in the skipped-injection trim.
     - Logic bench cases at the review's sets of offset, mux skew and arbiter offset
       that must end within 3 ps, and the detector bench's final error of every
       sample, after that revision.
   * - DR-32
     - A quarter-cycle early step is always skipped, and the next cycle lands inside
       the window's threshold band, where the flip-flop decides between responses
       that differ by 100%.
     - high
     - The loop bench steps the reference a quarter output cycle early at cycle 46 and
       back at cycle 82 of 125 (at 80 MHz), and judges model_agreement on the late step. The model
       takes the injected edge, the skip threshold and the skipped edge's place from a
       fixture sweep of refb up to 2.6 stage delays early at the loop's reference. The
       transistor loop and the model both print their skipped cycles.
     - model_agreement on the late step, and the unit test of the late step's
       agreement against a 30% α slip. That test fails the slip in both orders at tt at
       320 MHz (α 0.141, β 0.893) and holds ff at 640 MHz (β 0.442) as an expected
       failure (failure note on a 30% α slip at weak injection). The only loop run of
       both steps was on the level guard, 23.95% at tt (commit e574b9c, failure note on
       the late step's model agreement). model_agreement is pending.
   * - DR-33
     - Search B in every detector sample, the window fixture, the metastability sweep
       and the drift runs would each exceed their CPU budgets in CI.
     - high
     - In part. The window fixture and its sweep in 1 ps steps across the sampling
       point have no row of their own and run as ``make window`` and ``make
       window-320``. Search B's code computed from the measured lock point, jump and
       trim step, with its logic-faithful make target, comes with the revision of the
       skipped-injection trim. The ring bench's drift runs still cover every band.
     - .ci/run on two cores at the end of each revision. The last such run was on commit
       42a9680, before the window (ci_time pending).
   * - DR-34
     - A missing reference stalls the ring by design, because the window waits for
       refb, and the detector's down switch pulls vctl for the whole gap.
     - medium
     - The case is restated. The loop_missing bench holds the reference low for four
       cycles after lock at trim 0, and prints the vctl excursion, the runts on n1, fb
       and clk_out from the gap on, the fewest and most output edges of every cycle
       after the return and the cycles skipped after it.
     - ``make loop-missing`` at tt, no figures yet. Loss of lock and the relock are
       checked on the model with the logic (DR-40).
   * - DR-35
     - A search that ends on band 0 and search B at 4 × 56 cycles take about 944
       cycles, 23.6 µs at 40 MHz, over the stretch limit of 20 µs.
     - medium
     - Open. Search B, with its length set from the measured spread of c1 − c0, comes
       with the skipped-injection trim. The logic runs search A alone.
     - cold_start at 40 MHz with a search that ends on band 0, after that revision.
       Without search B the model reads 14.72 to 14.80 µs (CI run of commit 42a9680,
       detector extracted).
   * - DR-36
     - At a 40 MHz reference at ff the untrimmed loop settles about 75 ps late, and CI
       ran the loop at trim 0 and at 80 MHz only.
     - high
     - The loop bench runs the logic's band search at the preset and takes search A's
       code from fixture runs at that band and the lock point's vctl, at any reference
       it is given. ``make loop-320`` runs the 40 MHz loop at tt, ss and ff, each with
       its own code. The final code of both searches comes with the revision of the
       skipped-injection trim (DR-42).
     - ``make loop-320``, which prints trim_code, lock_error_ps, spur_dbc,
       step_agreement_pct and the skipped cycles of every corner, no figures yet.
   * - DR-37
     - The detector bench searched band and vctl on a deck that drew the kit's mismatch
       numbers in another order than the fixture, so a sample ran at a lock point set
       for another die.
     - medium
     - The search deck is built from the fixture's own lines in their order, with the
       ring closed and every unused driver replaced by a cell that takes the same
       draws. The bench stops where the probed draws of the two decks differ, and prints
       searched_ring_mhz, fixture_ring_mhz and ring_agreement_pct at every lock point.
     - At tt the two frequencies agreed within 0.135% in both samples at 80 and 40 MHz
       (detector bench at commit e76ac4b, schematic with the detector extracted,
       failure note on the detector bench's band search on another draw of the ring).
       Own row search_agreement holds the two within ±0.5% in every sample of the
       sign-off run, at both references and every corner. The
       unit tests test_search_deck_keeps_the_fixture_order and
       test_search_deck_draws_the_fixture_numbers.
   * - DR-38
     - The loop bench's model took the 640 MHz detector at every reference, and at
       40 MHz at ff it agreed with the transistors only within 43.5%.
     - high
     - The loop bench characterises the model's detector table, offset, injection table
       and β at its own reference in its fixture session. The model bench takes them at
       40 and 80 MHz and mixes them by the output frequency it runs at.
     - step_agreement_pct of ``make loop-320`` at tt, ss and ff, no figures yet. On its
       own 320 MHz tables the model's bandwidth_320 at ss reads 13.07, outside 15 to 60
       (failure note on the 320 MHz bandwidth on its own detector table).
   * - DR-39
     - A window fast enough for ss narrows the injected pulse on n1 to about 3 stage
       delays at ff and at 320 MHz, between the 3.3 that survived and the 2.5 that
       died.
     - medium
     - The window bench runs at 640 and 320 MHz at tt, ss and ff, with the three early
       cases, a threshold from a coarse and a finer grid, and a sweep in 1 ps steps
       for 6 ps either side of it. It prints n1's narrowest injected pulse in stage
       delays, the lowest peak of fb and the fewest and most edges of a cycle. The
       sample has not been moved.
     - ``make window`` and ``make window-320``. At 640 MHz the narrowest pulse of the
       three cases was 3.11 stage delays at ff (DR-23). The 1 ps sweep and the 320 MHz
       runs have no figures yet, so the finding stays open at 320 MHz. It is not
       listed in signoff/pending.
   * - DR-40
     - Loss of lock after a missing reference comes six reference cycles after its
       return, not four, because wide passes a two-flip-flop synchroniser.
     - medium
     - The bound is six cycles. The logic is unchanged and still counts four wide
       comparisons in a row.
     - The logic bench's missing_reference_relock case on the model holds the reference
       low for four cycles after lock and requires loss of lock within six reference
       cycles of its return, a relock with auto_relock and no assertion failure after
       the relock. No figures yet.
   * - DR-41
     - The late step, its settling and a trim search in every loop run do not fit a
       loop that already took 650 to 860 s a corner against 700 s.
     - high
     - One detector fixture session in each loop run gives search A's code and the
       model's tables, with the skip threshold bisected by at most two further runs.
       The late step's 8 settled cycles are the early step's last. The bench prints
       cpu_fixture_s, cpu_characterisation_s, cpu_closed_s, cpu_model_s and
       cpu_first_10_cycles_s.
     - The tt run on the level guard took 51.9 s for the trim search, 228 s for the
       characterisation, 1106 s for the closed run and 0.2 s for the model, 1396 s in
       all, on a shared machine (commit e574b9c, failure note on the late step's model
       agreement). The two-core CI run at the end of the revision is open (ci_time and
       bench_cpu pending).
   * - DR-42
     - With β near 1 the static error after search A is the mux skew less the arbiter's
       offset, up to 25.6 ps with mismatch, and static_phase_error can miss until search
       B exists.
     - high
     - The loop bench runs at search A's code from its own fixture session, never at an
       ideal 2·c1 − c0, and the window is not weakened to keep the row. Search B, the
       trim steering and the final code come together with the revision of the
       skipped-injection trim.
     - static_phase_error after that revision. The detector bench has not yet run its
       10 samples a corner on the window, so the row has no figure there.
   * - DR-43
     - With mismatch at ss, 125 °C, 1.71 V one of three samples ran band 0 at 683.5 MHz
       at the preset, under the 690 MHz of the search's margin, and another's spur came
       within 0.3 dB of −32 dBc.
     - high
     - Open, not built. The ring bench prints no reach less the mismatch spread, and no
       make target runs the transistor loop with mismatch samples. It is not listed in
       signoff/pending.
     - None yet.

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
       and tt, and their net pump time jumps to about the error magnitude plus 320 ps beyond 100 ps of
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
       F-2 stays open. Band 0 at ss, −40 °C, 1.71 V runs at 701.7 MHz at the preset
       on the ring with the injection window (ring bench, commit 314e5d8).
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
   * - F-12
     - At ff and 125 °C the pump's band mirror sat in weak inversion and carried twice
       its ratio, so α reached 0.705 (Tref/bw 4.45).
     - high
     - Every device on vgp 1 µm long.
     - loop_gain rows, ``make bandwidth-crossings``.
