// ==============================================================================
// bias.sv  --  beta-multiplier start-up model
// ==============================================================================
`timescale 1fs/1fs

module mdll_bias_model (
    input  logic en,
    output logic ready
);
    import analog_pkg::*;

    initial ready = 1'b0;

    always @(posedge en) begin : start_up
        #(T_BIAS_S / FS);
        ready = 1'b1;
    end

    always @(negedge en) begin
        disable start_up;
        ready = 1'b0;
    end

endmodule
