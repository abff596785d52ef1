// ==============================================================================
// divider.sv  --  divide-by-8 and injection select model
// ==============================================================================
`timescale 1fs/1fs

module mdll_divider_model (
    input  logic fb,
    input  logic both,
    input  logic inject_en,
    output logic sel,
    output logic div
);

    integer count;
    logic   flag;
    logic   pending;

    initial begin
        count   = 0;
        flag    = 1'b1;
        pending = 1'b0;
        sel     = 1'b0;
        div     = 1'b0;
    end

    // ------------------------------------------------------------------------------
    // Start flag and select reset
    // ------------------------------------------------------------------------------
    always @(negedge inject_en) begin
        flag = 1'b1;
        sel  = 1'b0;
    end

    always @(posedge both) begin
        sel     = 1'b0;
        pending = 1'b1;
        if (inject_en)
            flag = 1'b0;
    end

    // ------------------------------------------------------------------------------
    // Down counter on falling fb
    // ------------------------------------------------------------------------------
    // The select flip-flop samples the decode of the count before the edge,
    // count 2, so sel rises on the seventh falling edge after the clear.
    // From inject_en until the first both the count is held at zero, so the
    // free-running count cannot raise sel a second time after the first
    // injection.
    always @(negedge fb) begin
        if (inject_en && !both && (flag || count == 2))
            sel = 1'b1;
        count = inject_en && flag ? 0 : (count + 7) % 8;
        div   = count >= 4;
    end

    always @(posedge inject_en)
        if (flag) begin
            count = 0;
            div   = 1'b0;
        end

    // Count clear on the first rising fb edge after both. It lies half an
    // output period from any counting edge.
    always @(posedge fb) begin
        if (pending) begin
            count   = 0;
            div     = 1'b0;
            pending = 1'b0;
        end
    end

endmodule
