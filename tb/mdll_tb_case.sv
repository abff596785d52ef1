// ==============================================================================
// mdll_tb_case.sv  --  one logic bench case around the model
// ==============================================================================
`timescale 1fs/1fs

module mdll_tb_case #(
    parameter real    REF_MHZ       = 80.0,
    parameter real    START_S       = 0.0,      // delay of the first reference edge
    parameter real    PUMP_OFFSET_S = 0.0,
    parameter integer STEP_CYCLE    = -1,       // reference cycle of a phase step
    parameter real    STEP_PS       = 0.0,      // positive: reference earlier
    parameter integer GAP_CYCLE     = -1,       // first reference cycle held low
    parameter integer GAP_CYCLES    = 0
);
    import analog_pkg::*;

    localparam real FIRST_EDGE_S = 10e-9;

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] BAND      = 4'd2;
    localparam logic [3:0] ACQUIRE   = 4'd3;
    localparam logic [3:0] TRIM      = 4'd4;
    localparam logic [3:0] LOCKED    = 4'd5;
    localparam logic [3:0] NO_BAND   = 4'd6;
    localparam logic [3:0] TRIM_FAIL = 4'd7;

    function automatic real now_s();
        now_s = $realtime * FS;
    endfunction

    // ------------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------------
    logic       ref_in;
    logic       rst_n;
    real        temp_c;
    real        vctl_start;
    real        pump_offset_s;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       out;

    // Set here rather than in the declarations, which stalled Icarus 13 at time
    // zero with these signals on the model's ports.
    initial begin
        ref_in        = 1'b0;
        rst_n         = 1'b0;
        temp_c        = TEMP_C;
        vctl_start    = -1.0;
        pump_offset_s = PUMP_OFFSET_S;
        reg_addr      = 3'd0;
        reg_wdata     = 8'd0;
        reg_we        = 1'b0;
    end

    mdll_model dut (
        .ref_in        (ref_in),
        .rst_n         (rst_n),
        .temp_c        (temp_c),
        .vctl_start    (vctl_start),
        .pump_offset_s (pump_offset_s),
        .seed          (1),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .out           (out)
    );

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------
    integer cycle = 0;
    real    period;

    function automatic real rise_time(input integer index);
        rise_time = FIRST_EDGE_S + START_S + index * period;
        if (STEP_CYCLE >= 0 && index >= STEP_CYCLE)
            rise_time -= STEP_PS * 1e-12;
    endfunction

    initial begin
        period = 1e-6 / REF_MHZ;
        forever begin
            #((rise_time(cycle) - now_s()) / FS);
            ref_in = !(GAP_CYCLE >= 0 && cycle >= GAP_CYCLE && cycle < GAP_CYCLE + GAP_CYCLES);
            #((rise_time(cycle) + 0.5 * period - now_s()) / FS);
            ref_in = 1'b0;
            cycle++;
        end
    end

    // ------------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------------
    logic       ever_locked    = 1'b0;
    integer     first_lock     = -1;
    integer     restarts       = 0;
    integer     counts [0:7];
    real        handover_phase = -1.0;
    real        last_fb        = 0.0;
    real        last_fb_period = 1.0;

    initial
        for (int band = 0; band < 8; band++)
            counts[band] = -1;

    logic [3:0] state_before = IDLE;

    always @(negedge ref_in) begin
        if (dut.u_ctrl.lock && !ever_locked) begin
            ever_locked = 1'b1;
            first_lock  = cycle;
        end
        if (dut.u_ctrl.state == BIAS && state_before != BIAS)
            restarts++;
        state_before = dut.u_ctrl.state;
        if (dut.u_ctrl.state == BAND && dut.u_ctrl.counting
                && dut.u_ctrl.timer == dut.u_ctrl.COUNT_CYCLES - 1)
            counts[dut.band] = dut.u_ctrl.window_count;
    end

    // phase of the free-running ring at the hand-over, in ring cycles
    always @(posedge dut.fb) begin
        last_fb_period = now_s() - last_fb;
        last_fb        = now_s();
    end

    always @(posedge dut.inject_en)
        if (handover_phase < 0.0)
            handover_phase = (now_s() - last_fb) / last_fb_period;

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge ref_in);
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_in);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_in);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_in);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    task automatic start(input bit manual, input bit auto_relock, input logic [2:0] band, input logic [5:0] trim);
        wait_cycles(4);
        @(negedge ref_in);
        rst_n = 1'b1;
        wait_cycles(2);
        if (manual) begin
            write_register(3'd0, {5'd0, 1'b1, auto_relock, 1'b0});
            write_register(3'd1, {5'd0, band});
            write_register(3'd2, {2'd0, trim});
        end
        write_register(3'd0, {5'd0, manual, auto_relock, 1'b1});
    endtask

    // An extra pulse on div, or one suppressed div pulse. The force reaches the
    // divider's own output too, so the pulse is timed from its count.
    task automatic slip_div(input bit extra);
        if (extra) begin
            wait (!dut.div);
            force dut.div = 1'b1;
            #(200e-12 / FS);
            force dut.div = 1'b0;
            #(200e-12 / FS);
            release dut.div;
        end else begin
            wait (dut.u_divider.count == 0);
            force dut.div = 1'b0;
            wait (dut.u_divider.count == 3);
            release dut.div;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Expectations
    // ------------------------------------------------------------------------------
    // Ring cycles in the count window at the preset, by the ring table. The count
    // reads the whole cycles that fall in the window, so it is the floor of this
    // or one more, as the ring's phase at the window's start decides.
    function automatic real nominal_cycles(input integer band);
        nominal_cycles = dut.u_ctrl.COUNT_CYCLES * ring_frequency(band, VPRESET, TEMP_C) / (8.0 * REF_MHZ * 1e6);
    endfunction

    function automatic integer nominal_count(input integer band);
        nominal_count = $rtoi(nominal_cycles(band));
    endfunction

    // the slowest band whose count passes, with every count read low (extra = 0)
    // or every count read one high (extra = 1)
    function automatic integer expected_band(input integer extra = 0);
        expected_band = -1;
        for (int band = 0; band < 8; band++)
            if (nominal_count(band) + extra >= dut.u_ctrl.THRESHOLD)
                expected_band = band;
    endfunction

    // Every count the search read is the floor of its band's nominal cycles or
    // one more, and the band kept passed its count while the next slower band,
    // where it was counted, did not.
    function automatic bit counts_consistent();
        counts_consistent = 1'b1;
        for (int band = 0; band < 8; band++)
            if (counts[band] >= 0 && counts[band] != nominal_count(band) && counts[band] != nominal_count(band) + 1)
                counts_consistent = 1'b0;
        if (counts[dut.band] >= 0 && counts[dut.band] < dut.u_ctrl.THRESHOLD)
            counts_consistent = 1'b0;
        if (dut.band < 7 && counts[dut.band + 1] >= dut.u_ctrl.THRESHOLD)
            counts_consistent = 1'b0;
    endfunction

    function automatic string count_summary();
        count_summary = "";
        for (int band = 0; band < 8; band++)
            if (counts[band] >= 0)
                count_summary = {count_summary, $sformatf(" %0d:%0d/%.2f", band, counts[band], nominal_cycles(band))};
    endfunction

    // lock point shift per trim code, s
    function automatic real trim_step();
        trim_step = TRIM_A * period / (source_current(dut.band, dut.vctl) + sink_current(dut.band, dut.vctl));
    endfunction

endmodule
