// ==============================================================================
// mdll_run.sv  --  run harness of the model
// ==============================================================================
`timescale 1fs/1fs

module mdll_run;
    import analog_pkg::*;

    function automatic real now_s();
        now_s = $realtime * FS;
    endfunction

    localparam real    FIRST_EDGE_S = 10e-9;
    localparam integer RESET_CYCLES = 4;
    localparam integer ENABLE_CYCLE = 16;
    localparam real    REPORT_AT    = 0.5625;   // half an output cycle after the falling edge

    // ------------------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------------------
    real    ref_mhz;
    integer cycles       = 1000;
    integer seed         = 1;
    real    temp_start   = TEMP_C;
    real    temp_stop    = TEMP_C;
    integer ramp_start   = 0;
    integer ramp_cycles  = 0;
    integer step_cycle   = -1;
    real    step_ps      = 0.0;
    integer step_back    = -1;
    integer manual_band  = -1;
    integer trim_code    = 0;
    real    vctl_start   = -1.0;
    integer auto_relock  = 1;
    real    pump_offset_s = 0.0;

    initial begin
        if (!$value$plusargs("ref_mhz=%f", ref_mhz))
            $fatal(1, "+ref_mhz is required");
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("temp_start=%f", temp_start));
        void'($value$plusargs("temp_stop=%f", temp_stop));
        void'($value$plusargs("ramp_start=%d", ramp_start));
        void'($value$plusargs("ramp_cycles=%d", ramp_cycles));
        void'($value$plusargs("step_cycle=%d", step_cycle));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("step_back=%d", step_back));
        void'($value$plusargs("manual_band=%d", manual_band));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("vctl_start=%f", vctl_start));
        void'($value$plusargs("auto_relock=%d", auto_relock));
        void'($value$plusargs("pump_offset_s=%f", pump_offset_s));
        if (ref_mhz <= 0.0)
            $fatal(1, "+ref_mhz must be positive");
    end

    // ------------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------------
    logic       ref_in;
    logic       rst_n;
    real        temp_c;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       out;

    mdll_model dut (
        .ref_in        (ref_in),
        .rst_n         (rst_n),
        .temp_c        (temp_c),
        .vctl_start    (vctl_start),
        .pump_offset_s (pump_offset_s),
        .seed          (seed),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .out           (out)
    );

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------
    // A positive step moves every rising edge from step_cycle on earlier, and
    // step_back returns the edges from that cycle on.
    integer k;
    real    period;

    function automatic real rise_time(input integer index);
        rise_time = FIRST_EDGE_S + index * period;
        if (step_cycle >= 0 && index >= ENABLE_CYCLE + step_cycle
                && (step_back < 0 || index < ENABLE_CYCLE + step_back))
            rise_time -= step_ps * 1e-12;
    endfunction

    function automatic real temperature(input integer cycle);
        if (ramp_cycles <= 0 || cycle < ramp_start)
            temperature = temp_start;
        else if (cycle >= ramp_start + ramp_cycles)
            temperature = temp_stop;
        else
            temperature = temp_start + (temp_stop - temp_start) * (cycle - ramp_start) / ramp_cycles;
    endfunction

    initial begin
        ref_in    = 1'b0;
        rst_n     = 1'b0;
        reg_addr  = 3'd0;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        temp_c    = temp_start;
        #0;
        period = 1e-6 / ref_mhz;
        for (k = 0; ; k++) begin
            #((rise_time(k) - now_s()) / FS);
            ref_in = 1'b1;
            #((rise_time(k) + 0.5 * period - now_s()) / FS);
            ref_in = 1'b0;
            #((rise_time(k) + REPORT_AT * period - now_s()) / FS);
            report(k - ENABLE_CYCLE);
            temp_c = temperature(k - ENABLE_CYCLE + 1);
        end
    end

    // ------------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------------
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_in);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_in);
        reg_we    = 1'b0;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(negedge ref_in);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_in);
        if (manual_band >= 0) begin
            write_register(3'd0, {5'd0, 1'b1, auto_relock[0], 1'b0});
            write_register(3'd1, manual_band[7:0]);
            write_register(3'd2, trim_code[7:0]);
        end
        wait (k == ENABLE_CYCLE - 1);
        write_register(3'd0, {5'd0, manual_band >= 0, auto_relock[0], 1'b1});
    end

    // ------------------------------------------------------------------------------
    // Report
    // ------------------------------------------------------------------------------
    logic   compared = 1'b0;
    real    error_last;
    integer lock_cycle = -1;
    integer edges      = 0;
    integer skips_seen = 0;

    function automatic string state_name(input logic [3:0] state);
        case (state)
            4'd0:    state_name = "IDLE";
            4'd1:    state_name = "BIAS";
            4'd2:    state_name = "BAND";
            4'd3:    state_name = "ACQUIRE";
            4'd4:    state_name = "TRIM";
            4'd5:    state_name = "LOCKED";
            4'd6:    state_name = "NO_BAND";
            4'd7:    state_name = "TRIM_FAIL";
            default: state_name = "UNKNOWN";
        endcase
    endfunction

    always @(posedge dut.both) begin
        compared   = 1'b1;
        error_last = dut.error_s;
    end

    always @(posedge out)
        edges++;

    task automatic report(input integer cycle);
        string error_text;
        if (cycle >= 0 && cycle < cycles) begin
            if (dut.u_ctrl.lock && lock_cycle < 0)
                lock_cycle = cycle;
            if (compared)
                error_text = $sformatf("%.3f", error_last * 1e12);
            else
                error_text = "nan";
            $display("cycle %0d t_ns %.4f err_ps %s vctl %.5f band %0d trim %0d state %s lock %0d edges %0d skipped %0d",
                     cycle, rise_time(cycle + ENABLE_CYCLE) * 1e9, error_text, dut.vctl, dut.band,
                     $signed(dut.trim), state_name(dut.u_ctrl.state), dut.u_ctrl.lock, edges,
                     dut.u_ring.skips - skips_seen);
        end else if (cycle == cycles) begin
            $display("final state %s lock %0d no_band %0d loss_of_lock %0d band %0d trim %0d count %0d lock_cycle %0d assertion_failures %0d skipped %0d",
                     state_name(dut.u_ctrl.state), dut.u_ctrl.lock, dut.u_ctrl.state == 4'd6,
                     dut.u_ctrl.loss_of_lock, dut.band, $signed(dut.trim), dut.u_ctrl.count_reg, lock_cycle,
                     dut.assertion_failures(), dut.u_ring.skips);
            $finish(0);
        end
        compared   = 1'b0;
        edges      = 0;
        skips_seen = dut.u_ring.skips;
    endtask

endmodule
