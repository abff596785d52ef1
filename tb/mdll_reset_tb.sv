// ==============================================================================
// mdll_reset_tb.sv  --  reset test of mdll_ctrl
// ==============================================================================
`timescale 1ns/1ps

module mdll_reset_tb;

    localparam integer RESET_CYCLES = 20;
    localparam integer RUN_CYCLES   = 600;
    localparam integer OUTPUT_BITS  = 21;

    logic       ref_clk;
    logic       rst_n;
    logic       div;
    logic       early;
    logic       wide;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       en;
    logic [2:0] band;
    logic [5:0] trim;
    logic       inject_en;
    logic       pump_en;
    logic       preset;

    mdll_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .div       (div),
        .early     (early),
        .wide      (wide),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .en        (en),
        .band      (band),
        .trim      (trim),
        .inject_en (inject_en),
        .pump_en   (pump_en),
        .preset    (preset)
    );

    integer seed = 7;
    logic   released;

    // ------------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------------
    initial begin
        ref_clk = 1'b0;
        forever #6.25 ref_clk = !ref_clk;
    end

    // div runs from its own ring, with a random period near 1.6 ns
    initial begin
        div = 1'bx;
        forever begin
            #(0.6 + 0.2 * ($unsigned($random(seed)) % 10));
            div = released ? !div : unknown_or_random();
        end
    end

    // ------------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------------
    // Until release every input is unknown or random, changed on both clock edges.
    function automatic logic unknown_or_random();
        unknown_or_random = $random(seed) & 1 ? 1'bx : $random(seed) & 1;
    endfunction

    initial begin
        released = 1'b0;
        rst_n    = 1'bx;
        repeat (2 * RESET_CYCLES) begin
            @(ref_clk);
            #1;
            early     = unknown_or_random();
            wide      = unknown_or_random();
            reg_we    = unknown_or_random();
            reg_addr  = {unknown_or_random(), unknown_or_random(), unknown_or_random()};
            reg_wdata = $random(seed);
            if ($random(seed) & 1)
                reg_wdata = 8'bx;
            if (rst_n !== 1'b0)
                rst_n = $random(seed) & 1 ? 1'bx : 1'b0;
        end

        // release on a falling edge with every input known
        rst_n = 1'b0;
        @(negedge ref_clk);
        early     = 1'b0;
        wide      = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 3'd0;
        reg_wdata = 8'd0;
        div       = 1'b0;
        released  = 1'b1;
        rst_n     = 1'b1;

        // random traffic, with enable written now and then
        repeat (RUN_CYCLES) begin
            @(negedge ref_clk);
            early     = $random(seed);
            wide      = ($unsigned($random(seed)) % 8) == 0;
            reg_we    = ($unsigned($random(seed)) % 16) == 0;
            reg_addr  = $random(seed);
            reg_wdata = $random(seed);
        end
    end

    // ------------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------------
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    logic [15:0]            visited;
    integer                 count;

    assign outputs = {reg_rdata, en, band, trim, inject_en, pump_en, preset};

    initial begin
        unknown = '0;
        visited = '0;
        wait (released);
        repeat (RUN_CYCLES) begin
            @(posedge ref_clk);
            #1;
            if (!$isunknown(dut.state))
                visited[dut.state] = 1'b1;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown[bit_index] = 1'b1;
            @(negedge ref_clk);
            #1;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown[bit_index] = 1'b1;
        end
        count = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            count += unknown[bit_index];
        $display("states_visited = %0d", $countones(visited));
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
