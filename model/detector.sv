// ==============================================================================
// detector.sv  --  XOR-augmented phase detector model
// ==============================================================================
`timescale 1fs/1fs

module mdll_detector_model (
    input  logic       refb,
    input  logic       fb,
    input  logic       sel,
    input  logic       inject_en,
    input  logic       pump_en,
    input  logic [2:0] band,
    input  real        vctl,
    input  real        extra_offset,
    input  integer     seed,
    output logic       both,
    output logic       early,
    output logic       wide,
    output real        error_s,
    output real        up_s,
    output real        down_s,
    output logic       strobe
);
    import analog_pkg::*;

    function automatic real now_s();
        now_s = $realtime * FS;
    endfunction

    localparam real APERTURE = 0.1e-12;     // arbiter decides at random inside this

    logic   up;
    logic   down;
    real    t_ref;
    real    t_fb;
    real    blind_until;
    real    shift;
    real    mismatch;
    integer state;

    initial begin
        up          = 1'b0;
        down        = 1'b0;
        both        = 1'b0;
        early       = 1'b0;
        wide        = 1'b0;
        strobe      = 1'b0;
        error_s     = 0.0;
        up_s        = 0.0;
        down_s      = 0.0;
        blind_until = 0.0;
        #1 state    = seed;
    end

    // ------------------------------------------------------------------------------
    // Transfer
    // ------------------------------------------------------------------------------
    // The fixture tables are mixed by the output frequency, eight times that of
    // the reference, which the detector times from refb. The period is averaged
    // over about 16 cycles, so that a phase step does not move the mix.
    real t_last;
    real period;
    real f_out;

    initial begin
        t_last = -1.0;
        period = 0.0;
        f_out  = TABLE_HZ_1;
    end

    always @(posedge refb) begin
        if (t_last >= 0.0 && now_s() > t_last) begin
            period = period > 0.0 ? period + (now_s() - t_last - period) / 16.0 : now_s() - t_last;
            f_out  = 8.0 / period;
        end
        t_last = now_s();
    end

    // Both switches conduct for D +- n/2 while the net time n lies inside +-2D,
    // and only the leading one beyond.
    function automatic real up_time(input real e);
        real n;
        n       = net_time(f_out, e);
        up_time = n > 2.0 * D_S ? n : n < -2.0 * D_S ? 0.0 : D_S + 0.5 * n;
    endfunction

    function automatic real down_time(input real e);
        real n;
        n         = net_time(f_out, e);
        down_time = n > 2.0 * D_S ? 0.0 : n < -2.0 * D_S ? -n : D_S - 0.5 * n;
    endfunction

    function automatic real charge_delay();
        charge_delay = 0.5 * D_S < T_RST_S - 2 * FS ? 0.5 * D_S : T_RST_S - 2 * FS;
    endfunction

    // the reset pulse lasts to the end of the blind zone, at least 1 ps
    function automatic real both_width();
        both_width = T_BZ_S - T_RST_S > 1e-12 ? T_BZ_S - T_RST_S : 1e-12;
    endfunction

    // ------------------------------------------------------------------------------
    // Flip-flops
    // ------------------------------------------------------------------------------
    always @(negedge inject_en) begin
        up    = 1'b0;
        down  = 1'b0;
        early = 1'b0;
        wide  = 1'b0;
    end

    always @(posedge refb)
        if (inject_en && !up && now_s() >= blind_until) begin
            up    = 1'b1;
            t_ref = now_s();
        end

    always @(posedge fb)
        if (inject_en && sel && !down && now_s() >= blind_until) begin
            down = 1'b1;
            t_fb = now_s();
        end

    // ------------------------------------------------------------------------------
    // Reset, arbiter, window flag and pump switches
    // ------------------------------------------------------------------------------
    // The net time is counted from the detector's own lock point, where the
    // fixture measured zero charge. That charge already holds the pump's current
    // mismatch, which moves the lock by D (isnk - isrc) / (isrc + isnk). The pump
    // model adds the mismatch again, so the switch timing takes it out here.
    //
    // The switches conduct from the first edge and end about D after the later
    // one, so the charge is delivered D/2 after the later edge, not at the reset.
    // Delivered at the reset, 1.3 ns later at ss, it reached the ring a tenth of a
    // reference cycle late after a large step.
    always begin
        wait (up && down);
        error_s     = t_fb - t_ref;
        blind_until = now_s() + T_BZ_S;
        #(charge_delay() / FS);
        if (up && down) begin
            mismatch = D_S * (sink_current(band, vctl) - source_current(band, vctl))
                           / (sink_current(band, vctl) + source_current(band, vctl));
            shift    = lock_point(f_out) + extra_offset - mismatch;
            up_s     = pump_en ? up_time(error_s - shift) : 0.0;
            down_s   = pump_en ? down_time(error_s - shift) : 0.0;
            strobe   = 1'b1;
            #1 strobe = 1'b0;
        end
        #((T_RST_S - charge_delay()) / FS - 1);
        if (up && down) begin
            both  = 1'b1;
            up    = 1'b0;
            down  = 1'b0;
            if (error_s - ARB_OFFSET_S > APERTURE || error_s - ARB_OFFSET_S < -APERTURE)
                early = error_s > ARB_OFFSET_S;
            else
                early = $random(state) & 1;
            wide = error_s > W_S || error_s < -W_S;
            #(both_width() / FS);
            both = 1'b0;
        end
    end

endmodule
