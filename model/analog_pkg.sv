// ==============================================================================
// analog_pkg.sv  --  model parameters and table interpolation
// ==============================================================================
`timescale 1fs/1fs

package analog_pkg;

`include "model_params.svh"

    localparam real FS         = 1e-15;     // simulator time unit, s
    localparam real TEMP_COLD  = -40.0;
    localparam real TEMP_HOT   = 125.0;
    localparam real VCTL_LOW   = 0.7;

    // ------------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------------
    // Outside the characterised window every table holds its end value, so the
    // model says nothing about a loop that runs below 0.7 V or above the preset.
    function automatic real clamp(input real x, input real low, input real high);
        clamp = x < low ? low : x > high ? high : x;
    endfunction

    function automatic integer lower_point(input real vctl);
        lower_point = 0;
        for (int point = 1; point < NV - 1; point++)
            if (vctl >= vpoint(point))
                lower_point = point;
    endfunction

    function automatic real weight(input real vctl, input integer point);
        weight = clamp((vctl - vpoint(point)) / (vpoint(point + 1) - vpoint(point)), 0.0, 1.0);
    endfunction

    // The share is held at 0 where the corner itself sits at -40 C or 125 C, to
    // avoid 0/0 at ff and ss.
    function automatic real temperature_share(input real temp_c, input real end_c);
        temperature_share = end_c == TEMP_C ? 0.0 : clamp((temp_c - TEMP_C) / (end_c - TEMP_C), 0.0, 1.0);
    endfunction

    function automatic real ring_table(input integer tsel, input integer band, input real vctl);
        integer point;
        real    w;
        point      = lower_point(vctl);
        w          = weight(vctl, point);
        ring_table = (1.0 - w) * ring_hz(tsel, band, point) + w * ring_hz(tsel, band, point + 1);
    endfunction

    // ------------------------------------------------------------------------------
    // Block figures
    // ------------------------------------------------------------------------------
    function automatic real ring_frequency(input integer band, input real vctl, input real temp_c);
        real nominal;
        nominal = ring_table(0, band, vctl);
        if (temp_c <= TEMP_C)
            ring_frequency = nominal + temperature_share(temp_c, TEMP_COLD) * (ring_table(1, band, vctl) - nominal);
        else
            ring_frequency = nominal + temperature_share(temp_c, TEMP_HOT) * (ring_table(2, band, vctl) - nominal);
    endfunction

    function automatic real source_current(input integer band, input real vctl);
        integer point;
        real    w;
        point          = lower_point(vctl);
        w              = weight(vctl, point);
        source_current = (1.0 - w) * isrc_a(band, point) + w * isrc_a(band, point + 1);
    endfunction

    function automatic real sink_current(input integer band, input real vctl);
        integer point;
        real    w;
        point        = lower_point(vctl);
        w            = weight(vctl, point);
        sink_current = (1.0 - w) * isnk_a(band, point) + w * isnk_a(band, point + 1);
    endfunction

    // ------------------------------------------------------------------------------
    // Fixture tables
    // ------------------------------------------------------------------------------
    // Two tables, at TABLE_HZ_0 and TABLE_HZ_1, are mixed by output frequency. A
    // loop characterised at one reference has the same table twice.
    function automatic real table_weight(input real f_out);
        table_weight = TABLE_HZ_1 > TABLE_HZ_0 ? clamp((f_out - TABLE_HZ_0) / (TABLE_HZ_1 - TABLE_HZ_0), 0.0, 1.0) : 0.0;
    endfunction

    function automatic integer inject_points(input integer fsel);
        inject_points = fsel == 0 ? NI_0 : NI_1;
    endfunction

    function automatic integer pump_points(input integer fsel);
        pump_points = fsel == 0 ? NP_0 : NP_1;
    endfunction

    // A reference later than the table's latest is followed in full, and one
    // earlier than its earliest injected skew gets the last shift.
    function automatic real shift_table(input integer fsel, input real skew);
        integer low;
        integer count;
        real    w;
        count = inject_points(fsel);
        if (skew <= inject_skew_s(fsel, 0)) begin
            shift_table = inject_shift_s(fsel, 0) + inject_skew_s(fsel, 0) - skew;
        end else if (skew >= inject_skew_s(fsel, count - 1)) begin
            shift_table = inject_shift_s(fsel, count - 1);
        end else begin
            low = 0;
            for (int point = 1; point < count - 1; point++)
                if (skew >= inject_skew_s(fsel, point))
                    low = point;
            w = (skew - inject_skew_s(fsel, low)) / (inject_skew_s(fsel, low + 1) - inject_skew_s(fsel, low));
            shift_table = (1.0 - w) * inject_shift_s(fsel, low) + w * inject_shift_s(fsel, low + 1);
        end
    endfunction

    function automatic real injection_shift(input real f_out, input real skew);
        real w;
        w = table_weight(f_out);
        injection_shift = (1.0 - w) * shift_table(0, skew) + w * shift_table(1, skew);
    endfunction

    // The window samples refb a fixed number of stage delays ahead of the
    // compared edge, so the threshold is mixed as a share of the output period.
    // A table in which no reference was skipped holds 0 and leaves the other
    // table's threshold.
    function automatic real skip_skew(input real f_out);
        real w;
        real share_0;
        real share_1;
        w        = table_weight(f_out);
        share_0 = SKIP_S_0 * TABLE_HZ_0;
        share_1 = SKIP_S_1 * TABLE_HZ_1;
        if (SKIP_S_0 <= 0.0 && SKIP_S_1 <= 0.0)
            skip_skew = 0.0;
        else if (SKIP_S_0 <= 0.0)
            skip_skew = share_1 / f_out;
        else if (SKIP_S_1 <= 0.0)
            skip_skew = share_0 / f_out;
        else
            skip_skew = ((1.0 - w) * share_0 + w * share_1) / f_out;
    endfunction

    function automatic real skip_shift(input real f_out);
        real w;
        w          = table_weight(f_out);
        skip_shift = (1.0 - w) * SKIP_SHIFT_S_0 + w * SKIP_SHIFT_S_1;
    endfunction

    // detector lock point at trim 0
    function automatic real lock_point(input real f_out);
        real w;
        w          = table_weight(f_out);
        lock_point = (1.0 - w) * LOCK_S_0 + w * LOCK_S_1;
    endfunction

    // Net pump time against the error, centred on the detector's lock point.
    // Beyond the fixture's skews it grows as |e| + a constant, the leading
    // switch alone.
    function automatic real net_table(input integer fsel, input real e);
        integer low;
        integer count;
        real    w;
        count = pump_points(fsel);
        if (e <= pump_skew_s(fsel, 0)) begin
            net_table = pump_net_s(fsel, 0) - (pump_skew_s(fsel, 0) - e);
        end else if (e >= pump_skew_s(fsel, count - 1)) begin
            net_table = pump_net_s(fsel, count - 1) + e - pump_skew_s(fsel, count - 1);
        end else begin
            low = 0;
            for (int point = 1; point < count - 1; point++)
                if (e >= pump_skew_s(fsel, point))
                    low = point;
            w         = (e - pump_skew_s(fsel, low)) / (pump_skew_s(fsel, low + 1) - pump_skew_s(fsel, low));
            net_table = (1.0 - w) * pump_net_s(fsel, low) + w * pump_net_s(fsel, low + 1);
        end
    endfunction

    function automatic real net_time(input real f_out, input real e);
        real w;
        w        = table_weight(f_out);
        net_time = (1.0 - w) * net_table(0, e) + w * net_table(1, e);
    endfunction

endpackage
