// ==============================================================================
// charge_pump.sv  --  cascoded charge pump and trim DAC model
// ==============================================================================
`timescale 1fs/1fs

module mdll_charge_pump_model (
    input  logic [2:0] band,
    input  logic [5:0] trim,
    input  real        vctl,
    input  logic       ready,
    input  logic       pump_en,
    input  real        up_s,
    input  real        down_s,
    input  logic       strobe,
    output real        charge,
    output logic       charge_strobe,
    output real        trim_current
);
    import analog_pkg::*;

    integer failures;

    initial begin
        failures      = 0;
        charge        = 0.0;
        charge_strobe = 1'b0;
        trim_current  = 0.0;
    end

    always @(trim or ready)
        trim_current = ready ? TRIM_A * $signed(trim) : 0.0;

    // A pump that delivers charge while pump_en is low fails here, whichever
    // block let its switches through.
    always @(posedge strobe) begin
        charge = ready ? source_current(band, vctl) * up_s - sink_current(band, vctl) * down_s : 0.0;
        if (!pump_en)
            assert (charge == 0.0)
            else begin
                failures++;
                if (failures <= 10)
                    $error("pump delivers %.3e C while pump_en is low", charge);
            end
        charge_strobe = 1'b1;
        #1 charge_strobe = 1'b0;
    end

endmodule
