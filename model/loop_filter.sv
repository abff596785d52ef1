// ==============================================================================
// loop_filter.sv  --  loop capacitor and preset model
// ==============================================================================
`timescale 1fs/1fs

module mdll_loop_filter_model (
    input  logic preset,
    input  logic pump_en,
    input  real  charge,
    input  logic charge_strobe,
    input  real  trim_current,
    input  real  vctl_start,
    input  logic lock,
    output real  vctl
);
    import analog_pkg::*;

    function automatic real now_s();
        now_s = $realtime * FS;
    endfunction

    localparam real TICK_S = 1e-9;

    integer failures;
    logic   released;
    real    t_last;

    initial begin
        failures = 0;
        released = 1'b0;
        vctl     = VPRESET;
        t_last   = 0.0;
    end

    // ------------------------------------------------------------------------------
    // Capacitor
    // ------------------------------------------------------------------------------
    task automatic integrate_trim();
        real level;
        level = vctl;
        if (!preset)
            vctl = clamp(vctl + trim_current * (now_s() - t_last) / C_LOOP, 0.0, VDD);
        t_last = now_s();
        held(level, "trim current");
    endtask

    always @(posedge charge_strobe) begin
        real level;
        integrate_trim();
        level = vctl;
        if (!preset)
            vctl = clamp(vctl + charge / C_LOOP, 0.0, VDD);
        held(level, "pump charge");
    end

    always #(TICK_S / FS)
        integrate_trim();

    // ------------------------------------------------------------------------------
    // Preset switch
    // ------------------------------------------------------------------------------
    always @(preset) begin
        t_last = now_s();
        if (preset) begin
            vctl = VPRESET;
        end else if (!released) begin
            released = 1'b1;
            if (vctl_start > 0.0)
                vctl = vctl_start;
        end
    end

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    // Neither the pump's charge nor the trim current may move vctl while pump_en
    // is low.
    task automatic held(input real level, input string source);
        if (!pump_en)
            assert (vctl == level)
            else begin
                failures++;
                if (failures <= 10)
                    $error("%s moves vctl by %.3e V while pump_en is low", source, vctl - level);
            end
    endtask

    always @(posedge charge_strobe)
        if (lock)
            assert (vctl >= VCTL_LOW && vctl <= VPRESET)
            else begin
                failures++;
                if (failures <= 10)
                    $error("vctl %.4f V outside 0.7 V to the preset while locked", vctl);
            end

endmodule
