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
    logic   first;

    initial begin
        count = 0;
        first = 1'b0;
        sel   = 1'b0;
        div   = 1'b0;
    end

    always @(posedge inject_en)
        first = 1'b1;

    always @(negedge inject_en) begin
        first = 1'b0;
        sel   = 1'b0;
    end

    // sel rises on the eighth falling edge after the clear, so the ring's own
    // eighth rising edge is the compared one.
    always @(negedge fb) begin
        count = (count + 1) % 8;
        div   = count >= 4;
        if (inject_en && (first || count == 0)) begin
            sel   = 1'b1;
            first = 1'b0;
        end
    end

    // count restart at the injected edge
    always @(posedge both) begin
        count = 0;
        div   = 1'b0;
        sel   = 1'b0;
    end

endmodule
