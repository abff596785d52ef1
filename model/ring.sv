// ==============================================================================
// ring.sv  --  injection-locked ring oscillator model
// ==============================================================================
`timescale 1fs/1fs

module mdll_ring_model (
    input  real        vctl,
    input  real        temp_c,
    input  logic [2:0] band,
    input  logic       refb,
    input  logic       sel,
    input  logic       lock,
    output logic       fb,
    output logic       out
);
    import analog_pkg::*;

    function automatic real now_s();
        now_s = $realtime * FS;
    endfunction

    localparam real BETA_SPAN = 20e-12;     // skew range of the fitted share
    localparam real GUARD     = 0.6;        // three of five stages high

    real    v_bias;
    real    t_bias;
    real    start;
    real    own;
    real    fall;
    real    half;
    real    t_in;
    logic   armed;

    integer edges;
    integer injections;
    logic   injected;
    integer failures;
    logic   lock_before;

    // ------------------------------------------------------------------------------
    // Period
    // ------------------------------------------------------------------------------
    // The bias lines are updated lazily, once a half period, as a single pole.
    function automatic real half_period();
        v_bias      = vctl + (v_bias - vctl) * $exp(-(now_s() - t_bias) / TAU_BIAS);
        t_bias      = now_s();
        half_period = 0.5 / ring_frequency(band, v_bias, temp_c);
    endfunction

    task automatic wait_until(input real t);
        if (t > now_s())
            #((t - now_s()) / FS);
    endtask

    // ------------------------------------------------------------------------------
    // Mux input
    // ------------------------------------------------------------------------------
    always @(posedge refb)
        if (sel) begin
            t_in  = now_s();
            armed = 1'b1;
        end

    // A reference that is already high when sel rises passes at once.
    always @(posedge sel)
        if (refb) begin
            t_in  = now_s();
            armed = 1'b1;
        end

    always @(negedge sel)
        armed = 1'b0;

    // ------------------------------------------------------------------------------
    // Oscillation
    // ------------------------------------------------------------------------------
    initial begin
        fb         = 1'b0;
        out        = 1'b0;
        armed      = 1'b0;
        edges      = 0;
        injections = 0;
        injected   = 1'b0;
        failures   = 0;
        #1;
        v_bias = vctl;
        t_bias = now_s();
        start  = now_s();
        own    = now_s();
        fb     = 1'b1;
        out    = 1'b1;

        forever begin
            half = half_period();
            fall = start + half > own + GUARD * half ? start + half : own + GUARD * half;
            wait_until(fall);
            fb  = 1'b0;
            out = 1'b0;

            own = now_s() + half_period();
            wait_until(own);
            fb = 1'b1;

            if (!sel) begin
                start = own;
            end else begin
                if (!armed)
                    wait (armed || !sel);
                if (armed) begin
                    start = t_in + (1.0 - injection_share(0.5 / half)) * clamp(own - t_in, -BETA_SPAN, BETA_SPAN);
                    armed    = 1'b0;
                    injected = 1'b1;
                    injections++;
                end else begin
                    start = now_s();
                end
            end
            out = 1'b1;
        end
    end

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    always @(posedge out) begin
        if (injected) begin
            if (lock && lock_before)
                assert (edges == 8)
                else begin
                    failures++;
                    if (failures <= 10)
                        $error("%0d output edges between locked injections", edges);
                end
            edges    = 0;
            injected = 1'b0;
        end
        edges++;
    end

    always @(negedge refb) begin
        if (lock && lock_before)
            assert (injections == 1)
            else begin
                failures++;
                if (failures <= 10)
                    $error("%0d injections in a locked reference cycle", injections);
            end
        assert (injections <= 1)
        else begin
            failures++;
            if (failures <= 10)
                $error("%0d injections in one reference cycle", injections);
        end
        injections  = 0;
        lock_before = lock;
    end

endmodule
