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

    real    v_bias;
    real    t_bias;
    real    start;
    real    own;
    real    fall;
    real    half;
    real    frequency;
    real    t_in;
    logic   armed;

    integer edges;
    integer injections;
    integer skips;
    logic   injected;
    integer failures;
    logic   lock_before;

    // ------------------------------------------------------------------------------
    // Frequency table
    // ------------------------------------------------------------------------------
    // The tables are copied once into arrays, because the case functions are slow
    // to call twice every half period.
    real table_hz [0:24*NV-1];          // [(tsel * 8 + band) * NV + point]
    real points   [0:NV-1];

    initial
        for (int point = 0; point < NV; point++) begin
            points[point] = vpoint(point);
            for (int tsel = 0; tsel < 3; tsel++)
                for (int code = 0; code < 8; code++)
                    table_hz[(tsel * 8 + code) * NV + point] = ring_hz(tsel, code, point);
        end

    function real table_at(input integer tsel, input real v);
        integer low;
        real    w;
        low = 0;
        for (int point = 1; point < NV - 1; point++)
            if (v >= points[point])
                low = point;
        w        = (v - points[low]) / (points[low + 1] - points[low]);
        w        = w < 0.0 ? 0.0 : w > 1.0 ? 1.0 : w;
        low      = (tsel * 8 + band) * NV + low;
        table_at = (1.0 - w) * table_hz[low] + w * table_hz[low + 1];
    endfunction

    function real frequency_at(input real v);
        real nominal;
        nominal = table_at(0, v);
        if (temp_c == TEMP_C)
            frequency_at = nominal;
        else if (temp_c < TEMP_C)
            frequency_at = nominal + temperature_share(temp_c, TEMP_COLD) * (table_at(1, v) - nominal);
        else
            frequency_at = nominal + temperature_share(temp_c, TEMP_HOT) * (table_at(2, v) - nominal);
    endfunction

    // ------------------------------------------------------------------------------
    // Period
    // ------------------------------------------------------------------------------
    // The bias lines are updated lazily, once a half period, as a single pole.
    function real half_period();
        v_bias      = vctl + (v_bias - vctl) * $exp(-(now_s() - t_bias) / TAU_BIAS);
        t_bias      = now_s();
        frequency   = frequency_at(v_bias);
        half_period = 0.5 / frequency;
    endfunction

    // A band switch scales what is left of the running half period. Each wait
    // schedules a numbered wake-up, and a stale one is ignored, because fork with
    // disable fork leaks memory on every call in Icarus 13.
    integer wake;
    integer token;
    logic [2:0] band_seen;

    initial begin
        wake  = 0;
        token = 0;
    end

    task automatic wait_edge(input real t);
        real target;
        real previous;
        target = t;
        if (target > now_s()) begin
            token++;
            band_seen = band;
            wake <= #((target - now_s()) / FS) token;
            forever begin
                @(wake or band);
                if (wake == token)
                    break;
                if (band != band_seen) begin
                    band_seen = band;
                    previous  = frequency;
                    void'(half_period());
                    target    = now_s() + (target - now_s()) * previous / frequency;
                    token++;
                    wake <= #((target - now_s()) / FS) token;
                end
            end
        end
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
        skips      = 0;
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
            fall = start + half;
            wait_edge(fall);
            fb  = 1'b0;
            out = 1'b0;

            wait_edge(now_s() + half_period());
            own = now_s();
            fb  = 1'b1;

            // A reference that came more than the window's threshold ahead of
            // the own edge was high at the sample, so the own edge passes and the
            // phase is carried. The cycle counts as compared for the checks.
            if (!sel) begin
                start = own;
            end else if (armed && skip_skew(0.5 / half) > 0.0 && own - t_in > skip_skew(0.5 / half)) begin
                start    = own + skip_shift(0.5 / half);
                armed    = 1'b0;
                injected = 1'b1;
                injections++;
                skips++;
            end else begin
                if (!armed)
                    wait (armed || !sel);
                if (armed) begin
                    start = own + injection_shift(0.5 / half, own - t_in);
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
