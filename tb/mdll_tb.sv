// ==============================================================================
// mdll_tb.sv  --  self-checking logic bench around the model
// ==============================================================================
`timescale 1fs/1fs

module mdll_tb;
    import analog_pkg::*;

    // ------------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------------
    // The band search settings of mdll_ctrl, checked against the instance at time 0.
    localparam integer COUNT_CYCLES = 64;
    localparam integer THRESHOLD    = 69;

    localparam integer LOCK_LIMIT   = 720;      // cold start with a 64-cycle count
    localparam real    TIMEOUT_S    = 80e-6;

    // no-band references 5% beyond the extremes of the table (DR-21)
    localparam real FAST_MHZ      = 1.05 * ring_hz(0, 0, NV - 1) / 8.0 / 1e6;
    localparam real SLOW_MHZ      = 0.95 * ring_hz(0, 7, 0) / 8.0 / 1e6;

    // Band 2 counting exactly the threshold and one below it. Each reference fits
    // a whole number of div periods into the count window, because a fraction
    // leaves the count to the ring's phase at the window's start.
    localparam real AT_MHZ        = COUNT_CYCLES * ring_frequency(2, VPRESET, TEMP_C) / (8.0 * THRESHOLD) / 1e6;
    localparam real BELOW_MHZ     = COUNT_CYCLES * ring_frequency(2, VPRESET, TEMP_C) / (8.0 * (THRESHOLD - 1)) / 1e6;

    // a sixteenth of the ring's cycle at reset (band 0 at the preset)
    localparam real PHASE_STEP_S  = 1.0 / ring_hz(0, 0, NV - 1) / 16.0;

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] LOCKED    = 4'd5;
    localparam logic [3:0] NO_BAND   = 4'd6;
    localparam logic [3:0] TRIM_FAIL = 4'd7;

    // ------------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------------
    integer failures = 0;
    integer finished = 0;
    string  declared [$];
    bit     judged   [$];

    // Every case declares its name at time zero, before its first delay, so the
    // bench knows how many cases it holds without a count kept by hand. A later
    // declaration would be missing from the count, so it fails instead.
    task automatic declare(input string name);
        if ($realtime > 0) begin
            $display("case %-22s MISS  declared after time zero", name);
            failures++;
        end
        declared.push_back(name);
        judged.push_back(1'b0);
    endtask

    function automatic integer case_index(input string name);
        case_index = -1;
        foreach (declared[i])
            if (declared[i] == name)
                case_index = i;
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        integer index;
        index = case_index(name);
        if (index < 0) begin
            $display("case %-22s MISS  not declared, %s", name, detail);
            failures++;
        end else if (judged[index]) begin
            $display("case %-22s MISS  judged twice, %s", name, detail);
            failures++;
        end else begin
            $display("case %-22s %s  %s", name, ok ? "PASS" : "MISS", detail);
            if (!ok)
                failures++;
            judged[index] = 1'b1;
            finished++;
        end
    endtask

    function automatic string summary(input integer band, input integer trim, input logic [3:0] state,
                                      input bit lock, input real error_s, input real vctl);
        summary = $sformatf("state %0d lock %0d band %0d trim %0d err %.2f ps vctl %.3f V",
                            state, lock, band, trim, error_s * 1e12, vctl);
    endfunction

    // ------------------------------------------------------------------------------
    // End of the run
    // ------------------------------------------------------------------------------
    initial begin
        #1;
        $display("cases = %0d", declared.size());
        wait (finished == declared.size());
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(TIMEOUT_S / FS);
        foreach (declared[i])
            if (!judged[i]) begin
                $display("case %-22s MISS  not finished by %.0f us", declared[i], TIMEOUT_S * 1e6);
                failures++;
            end
        $display("failures = %0d", failures);
        $finish(0);
    end

    // ------------------------------------------------------------------------------
    // Lock at 40, 60 and 80 MHz
    // ------------------------------------------------------------------------------
    mdll_tb_case #(.REF_MHZ(40.0)) lock_40 ();
    mdll_tb_case #(.REF_MHZ(60.0)) lock_60 ();
    mdll_tb_case #(.REF_MHZ(80.0)) lock_80 ();

    initial begin
        #1;
        if (lock_80.dut.u_ctrl.COUNT_CYCLES != COUNT_CYCLES || lock_80.dut.u_ctrl.THRESHOLD != THRESHOLD) begin
            $display("the bench's band search settings differ from mdll_ctrl's");
            failures++;
        end
    end

    `define LOCK_CASE(NAME, INSTANCE)                                                              \
    initial begin : run_``INSTANCE                                                                 \
        integer enabled;                                                                           \
        declare(NAME);                                                                             \
        INSTANCE.start(0, 1, 3'd0, 6'd0);                                                          \
        enabled = INSTANCE.cycle;                                                                  \
        INSTANCE.wait_cycles(900);                                                                 \
        check(NAME,                                                                                \
              INSTANCE.dut.u_ctrl.state == LOCKED && INSTANCE.dut.u_ctrl.lock                      \
              && INSTANCE.dut.u_ctrl.trim_done && !INSTANCE.dut.u_ctrl.loss_of_lock                \
              && INSTANCE.first_lock - enabled <= LOCK_LIMIT                                       \
              && INSTANCE.dut.band >= INSTANCE.expected_band(0)                                    \
              && INSTANCE.dut.band <= INSTANCE.expected_band(1)                                    \
              && INSTANCE.counts_consistent()                                                      \
              && $abs(INSTANCE.dut.error_s - ARB_OFFSET_S) <= INSTANCE.trim_step()                 \
              && INSTANCE.dut.assertion_failures() == 0,                                           \
              $sformatf("%s, expected band %0d to %0d, counts read/nominal%s, lock after %0d cycles, trim step %.2f ps, %0d assertion failures", \
                        summary(INSTANCE.dut.band, $signed(INSTANCE.dut.trim), INSTANCE.dut.u_ctrl.state, \
                                INSTANCE.dut.u_ctrl.lock, INSTANCE.dut.error_s, INSTANCE.dut.vctl),       \
                        INSTANCE.expected_band(0), INSTANCE.expected_band(1), INSTANCE.count_summary(),  \
                        INSTANCE.first_lock - enabled,                                              \
                        INSTANCE.trim_step() * 1e12, INSTANCE.dut.assertion_failures()));          \
    end

    `LOCK_CASE("lock_40mhz", lock_40)
    `LOCK_CASE("lock_60mhz", lock_60)
    `LOCK_CASE("lock_80mhz", lock_80)

    // ------------------------------------------------------------------------------
    // No band fits
    // ------------------------------------------------------------------------------
    mdll_tb_case #(.REF_MHZ(FAST_MHZ)) no_band_fast ();
    mdll_tb_case #(.REF_MHZ(SLOW_MHZ)) no_band_slow ();

    `define NO_BAND_CASE(NAME, INSTANCE)                                                           \
    initial begin : run_``INSTANCE                                                                 \
        logic [7:0] status;                                                                        \
        declare(NAME);                                                                             \
        INSTANCE.start(0, 1, 3'd0, 6'd0);                                                          \
        INSTANCE.wait_cycles(1000);                                                                \
        INSTANCE.read_register(3'd3, status);                                                      \
        check(NAME,                                                                                \
              INSTANCE.dut.u_ctrl.state == NO_BAND && status[2] && !INSTANCE.ever_locked           \
              && !INSTANCE.dut.inject_en && !INSTANCE.dut.pump_en && INSTANCE.dut.preset           \
              && INSTANCE.dut.assertion_failures() == 0,                                           \
              $sformatf("reference %.3f MHz, %s, STATUS %02h, band 0 count %0d, band 7 count %0d",  \
                        INSTANCE.REF_MHZ,                                                          \
                        summary(INSTANCE.dut.band, $signed(INSTANCE.dut.trim), INSTANCE.dut.u_ctrl.state, \
                                INSTANCE.dut.u_ctrl.lock, INSTANCE.dut.error_s, INSTANCE.dut.vctl),       \
                        status, INSTANCE.counts[0], INSTANCE.counts[7]));                          \
    end

    `NO_BAND_CASE("no_band_fast", no_band_fast)
    `NO_BAND_CASE("no_band_slow", no_band_slow)

    // ------------------------------------------------------------------------------
    // Pump offset beyond the trim range
    // ------------------------------------------------------------------------------
    // Both signs are run. Held 100 ps early, the reference sits where the guard
    // passes under a tenth of a skew at 640 MHz.
    mdll_tb_case #(.REF_MHZ(80.0), .PUMP_OFFSET_S(100e-12))  trim_range ();
    mdll_tb_case #(.REF_MHZ(80.0), .PUMP_OFFSET_S(-100e-12)) trim_range_late ();

    `define TRIM_RANGE_CASE(NAME, INSTANCE)                                                                 \
    initial begin                                                                                           \
        declare(NAME);                                                                                      \
        INSTANCE.start(0, 1, 3'd0, 6'd0);                                                                   \
        INSTANCE.wait_cycles(900);                                                                          \
        check(NAME,                                                                                         \
              INSTANCE.dut.u_ctrl.state == TRIM_FAIL && !INSTANCE.ever_locked                               \
              && !INSTANCE.dut.u_ctrl.trim_done                                                             \
              && (INSTANCE.dut.trim == 6'b011111 || INSTANCE.dut.trim == 6'b100000),                        \
              summary(INSTANCE.dut.band, $signed(INSTANCE.dut.trim), INSTANCE.dut.u_ctrl.state,             \
                      INSTANCE.dut.u_ctrl.lock, INSTANCE.dut.error_s, INSTANCE.dut.vctl));                  \
    end

    `TRIM_RANGE_CASE("trim_out_of_range", trim_range)
    `TRIM_RANGE_CASE("trim_out_of_range_late", trim_range_late)

    // ------------------------------------------------------------------------------
    // Loss of lock on a phase jump, relock, sticky flag
    // ------------------------------------------------------------------------------
    // A reference 5 ns late kicks vctl by a whole pump pulse, and the ring's
    // frequency error then keeps wide high for more than 4 cycles.
    mdll_tb_case #(.REF_MHZ(80.0), .STEP_CYCLE(750), .STEP_PS(-5000.0)) jump ();

    initial begin : run_jump
        logic [7:0] status;
        logic [7:0] status_kept;
        logic [7:0] status_cleared;
        bit         locked_before;
        declare("phase_jump_relock");
        declare("sticky_loss_of_lock");
        jump.start(0, 1, 3'd0, 6'd0);
        wait (jump.cycle == 745);
        locked_before = jump.dut.u_ctrl.lock;
        jump.wait_cycles(900);
        check("phase_jump_relock",
              locked_before && jump.dut.u_ctrl.loss_of_lock && jump.restarts == 2
              && jump.dut.u_ctrl.state == LOCKED && jump.dut.u_ctrl.lock
              && jump.dut.assertion_failures() == 0,
              $sformatf("locked before %0d, restarts %0d, %s, %0d assertion failures", locked_before, jump.restarts,
                        summary(jump.dut.band, $signed(jump.dut.trim), jump.dut.u_ctrl.state,
                                jump.dut.u_ctrl.lock, jump.dut.error_s, jump.dut.vctl),
                        jump.dut.assertion_failures()));

        jump.read_register(3'd3, status);
        jump.write_register(3'd3, 8'hfd);
        jump.read_register(3'd3, status_kept);
        jump.write_register(3'd3, 8'h02);
        jump.read_register(3'd3, status_cleared);
        check("sticky_loss_of_lock",
              status[1] && status_kept[1] && !status_cleared[1] && status_cleared[0],
              $sformatf("STATUS %02h, after writing 0 to bit 1 %02h, after writing 1 %02h",
                        status, status_kept, status_cleared));
    end

    // ------------------------------------------------------------------------------
    // Missing reference, loss of lock and relock (DR-34, DR-40)
    // ------------------------------------------------------------------------------
    // The reference is held low for four cycles after lock. The mux waits on it
    // and the pump pulls vctl for the whole gap, so wide must follow its return.
    localparam integer GAP_AT     = 800;
    localparam integer LOSS_LIMIT = 6;

    mdll_tb_case #(.REF_MHZ(80.0), .GAP_CYCLE(GAP_AT), .GAP_CYCLES(4)) missing ();

    initial begin : run_missing
        bit     locked_before;
        integer flagged;
        integer gap_failures;
        declare("missing_reference_relock");
        missing.start(0, 1, 3'd0, 6'd0);
        wait (missing.cycle == GAP_AT - 2);
        locked_before = missing.dut.u_ctrl.lock && !missing.dut.u_ctrl.loss_of_lock;

        // reference cycles from the returning edge, each read at its falling edge
        wait (missing.cycle == GAP_AT + 4);
        @(posedge missing.ref_in);
        flagged = -1;
        for (int rise = 0; rise <= 2 * LOSS_LIMIT && flagged < 0; rise++) begin
            if (rise > 0)
                @(posedge missing.ref_in);
            @(negedge missing.ref_in);
            if (missing.dut.u_ctrl.loss_of_lock)
                flagged = rise;
        end

        // The model's checks of a locked loop fail while the reference is missing,
        // so only those after the relock are held against it.
        wait (missing.dut.u_ctrl.state != LOCKED);
        wait (missing.dut.u_ctrl.state == LOCKED && missing.dut.u_ctrl.lock);
        gap_failures = missing.dut.assertion_failures();
        missing.wait_cycles(200);
        check("missing_reference_relock",
              locked_before && flagged >= 0 && flagged <= LOSS_LIMIT && missing.restarts == 2
              && missing.dut.u_ctrl.state == LOCKED && missing.dut.u_ctrl.lock
              && missing.dut.assertion_failures() == gap_failures,
              $sformatf("locked before %0d, loss of lock %0d reference cycles after the return, restarts %0d, %s, %0d assertion failures before the relock and %0d after",
                        locked_before, flagged, missing.restarts,
                        summary(missing.dut.band, $signed(missing.dut.trim), missing.dut.u_ctrl.state,
                                missing.dut.u_ctrl.lock, missing.dut.error_s, missing.dut.vctl),
                        gap_failures, missing.dut.assertion_failures() - gap_failures));
    end

    // ------------------------------------------------------------------------------
    // ACQUIRE entered at 16 ring phases (DR-2)
    // ------------------------------------------------------------------------------
    real    phases [0:15];
    integer phases_done = 0;

    for (genvar i = 0; i < 16; i++) begin : phase
        mdll_tb_case #(.REF_MHZ(80.0), .START_S(i * PHASE_STEP_S)) model ();

        initial begin : run
            integer enabled;
            declare($sformatf("acquire_phase_%02d", i));
            model.start(0, 1, 3'd0, 6'd0);
            enabled = model.cycle;
            model.wait_cycles(900);
            phases[i] = model.handover_phase;
            phases_done++;
            check($sformatf("acquire_phase_%02d", i),
                  model.dut.u_ctrl.state == LOCKED && model.dut.u_ctrl.lock
                  && model.first_lock - enabled <= LOCK_LIMIT && model.dut.assertion_failures() == 0,
                  $sformatf("ring phase at inject_en %.3f, lock after %0d cycles, %s",
                            model.handover_phase, model.first_lock - enabled,
                            summary(model.dut.band, $signed(model.dut.trim), model.dut.u_ctrl.state,
                                    model.dut.u_ctrl.lock, model.dut.error_s, model.dut.vctl)));
        end
    end

    // the sweep must cover the ring's cycle without a gap of more than 2/16
    initial begin : run_phase_cover
        real    sorted [0:15];
        real    gap;
        real    widest;
        declare("acquire_phase_cover");
        wait (phases_done == 16);
        for (int i = 0; i < 16; i++)
            sorted[i] = phases[i];
        for (int i = 0; i < 16; i++)
            for (int j = 0; j < 15 - i; j++)
                if (sorted[j] > sorted[j + 1]) begin
                    gap           = sorted[j];
                    sorted[j]     = sorted[j + 1];
                    sorted[j + 1] = gap;
                end
        widest = sorted[0] + 1.0 - sorted[15];
        for (int i = 0; i < 15; i++)
            if (sorted[i + 1] - sorted[i] > widest)
                widest = sorted[i + 1] - sorted[i];
        check("acquire_phase_cover", sorted[0] >= 0.0 && widest <= 0.125,
              $sformatf("widest gap between hand-over phases %.3f ring cycles", widest));
    end

    // ------------------------------------------------------------------------------
    // Band count at the threshold and count slips (DR-10)
    // ------------------------------------------------------------------------------
    mdll_tb_case #(.REF_MHZ(AT_MHZ))    at_threshold ();
    mdll_tb_case #(.REF_MHZ(BELOW_MHZ)) below_threshold ();
    mdll_tb_case #(.REF_MHZ(AT_MHZ))    slip_lost ();
    mdll_tb_case #(.REF_MHZ(BELOW_MHZ)) slip_extra ();

    initial begin : run_at_threshold
        declare("count_at_threshold");
        at_threshold.start(0, 1, 3'd0, 6'd0);
        at_threshold.wait_cycles(900);
        check("count_at_threshold",
              at_threshold.counts[2] == THRESHOLD && at_threshold.dut.band == 2
              && at_threshold.dut.u_ctrl.state == LOCKED && at_threshold.dut.u_ctrl.lock,
              $sformatf("reference %.3f MHz, band 2 count %0d, %s", AT_MHZ, at_threshold.counts[2],
                        summary(at_threshold.dut.band, $signed(at_threshold.dut.trim),
                                at_threshold.dut.u_ctrl.state, at_threshold.dut.u_ctrl.lock,
                                at_threshold.dut.error_s, at_threshold.dut.vctl)));
    end

    initial begin : run_below_threshold
        declare("count_below_threshold");
        below_threshold.start(0, 1, 3'd0, 6'd0);
        below_threshold.wait_cycles(900);
        check("count_below_threshold",
              below_threshold.counts[2] == THRESHOLD - 1 && below_threshold.dut.band == 1
              && below_threshold.dut.u_ctrl.state == LOCKED && below_threshold.dut.u_ctrl.lock,
              $sformatf("reference %.3f MHz, band 2 count %0d, %s", BELOW_MHZ, below_threshold.counts[2],
                        summary(below_threshold.dut.band, $signed(below_threshold.dut.trim),
                                below_threshold.dut.u_ctrl.state, below_threshold.dut.u_ctrl.lock,
                                below_threshold.dut.error_s, below_threshold.dut.vctl)));
    end

    // Each slip case has a twin above that runs the same reference without the slip.
    `define SLIP_CASE(NAME, INSTANCE, EXTRA, TWIN)                                                 \
    initial begin : run_``INSTANCE                                                                 \
        declare(NAME);                                                                             \
        INSTANCE.start(0, 1, 3'd0, 6'd0);                                                          \
        wait (INSTANCE.dut.band == 3'd2 && INSTANCE.dut.u_ctrl.counting);                          \
        INSTANCE.wait_cycles(20);                                                                  \
        INSTANCE.slip_div(EXTRA);                                                                  \
        INSTANCE.wait_cycles(900);                                                                 \
        check(NAME,                                                                                \
              INSTANCE.dut.u_ctrl.state == LOCKED && INSTANCE.dut.u_ctrl.lock                      \
              && INSTANCE.counts[2] == TWIN.counts[2] + (EXTRA ? 1 : -1)                           \
              && INSTANCE.dut.assertion_failures() == 0,                                           \
              $sformatf("reference %.3f MHz, band 2 count %0d against %0d without the slip, %s",    \
                        INSTANCE.REF_MHZ, INSTANCE.counts[2], TWIN.counts[2],                      \
                        summary(INSTANCE.dut.band, $signed(INSTANCE.dut.trim), INSTANCE.dut.u_ctrl.state, \
                                INSTANCE.dut.u_ctrl.lock, INSTANCE.dut.error_s, INSTANCE.dut.vctl)));     \
    end

    `SLIP_CASE("count_slip_lost", slip_lost, 0, at_threshold)
    `SLIP_CASE("count_slip_extra", slip_extra, 1, below_threshold)

    // ------------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------------
    mdll_tb_case #(.REF_MHZ(80.0)) registers ();

    initial begin : run_registers
        logic [7:0] ctrl;
        logic [7:0] band;
        logic [7:0] trim;
        logic [7:0] status;
        logic [7:0] count;
        logic [7:0] spare [5:7];
        logic [7:0] band_auto;
        bit         spare_zero;
        declare("register_access");
        registers.wait_cycles(4);
        @(negedge registers.ref_in);
        registers.rst_n = 1'b1;
        registers.wait_cycles(2);
        registers.write_register(3'd0, 8'h06);
        registers.write_register(3'd1, 8'h05);
        registers.write_register(3'd2, 8'h2a);
        registers.read_register(3'd0, ctrl);
        registers.read_register(3'd1, band);
        registers.read_register(3'd2, trim);
        registers.read_register(3'd3, status);
        registers.read_register(3'd4, count);
        spare_zero = 1'b1;
        for (int address = 5; address <= 7; address++) begin
            registers.read_register(address[2:0], spare[address]);
            spare_zero &= spare[address] == 8'h00;
        end
        registers.write_register(3'd0, 8'h00);
        registers.write_register(3'd1, 8'h03);
        registers.read_register(3'd1, band_auto);
        check("register_access",
              ctrl == 8'h06 && band == 8'h05 && trim == 8'h2a && status == 8'h00 && count == 8'h00
              && spare_zero && band_auto == 8'h05 && !registers.dut.en,
              $sformatf("CTRL %02h BAND %02h TRIM %02h STATUS %02h COUNT %02h, BAND after an automatic-mode write %02h",
                        ctrl, band, trim, status, count, band_auto));
    end

    // ------------------------------------------------------------------------------
    // Manual mode
    // ------------------------------------------------------------------------------
    mdll_tb_case #(.REF_MHZ(80.0)) manual ();

    initial begin : run_manual
        bit         first_ok;
        bit         held_ok;
        string      first_text;
        logic [7:0] band_read;
        declare("manual_mode");
        manual.start(1, 0, 3'd2, 6'd5);
        manual.wait_cycles(400);
        first_ok   = manual.dut.u_ctrl.state == LOCKED && manual.dut.u_ctrl.lock && manual.dut.band == 2
                     && manual.dut.trim == 6'd5 && !manual.dut.u_ctrl.trim_done;
        first_text = summary(manual.dut.band, $signed(manual.dut.trim), manual.dut.u_ctrl.state,
                             manual.dut.u_ctrl.lock, manual.dut.error_s, manual.dut.vctl);

        manual.write_register(3'd1, 8'h01);
        manual.wait_cycles(50);
        manual.read_register(3'd1, band_read);
        held_ok = manual.dut.band == 2 && manual.dut.u_ctrl.lock && band_read == 8'h01;

        manual.write_register(3'd0, 8'h04);
        manual.write_register(3'd0, 8'h05);
        manual.wait_cycles(400);
        check("manual_mode",
              first_ok && held_ok && manual.dut.u_ctrl.state == LOCKED && manual.dut.u_ctrl.lock
              && manual.dut.band == 1 && manual.dut.assertion_failures() == 0,
              $sformatf("first %s; band held at 2 until restart %0d; after restart %s", first_text, held_ok,
                        summary(manual.dut.band, $signed(manual.dut.trim), manual.dut.u_ctrl.state,
                                manual.dut.u_ctrl.lock, manual.dut.error_s, manual.dut.vctl)));
    end

endmodule
