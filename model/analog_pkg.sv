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

    // The mux guard holds an early reference until n4 has fallen, so the injected
    // edge follows refb only in part. A reference later than the table's latest is
    // followed in full, and one earlier than its earliest gets the last shift.
    function automatic real shift_table(input integer fsel, input real skew);
        integer low;
        real    w;
        if (skew <= inject_skew_s(fsel, 0)) begin
            shift_table = inject_shift_s(fsel, 0) + inject_skew_s(fsel, 0) - skew;
        end else if (skew >= inject_skew_s(fsel, NI - 1)) begin
            shift_table = inject_shift_s(fsel, NI - 1);
        end else begin
            low = 0;
            for (int point = 1; point < NI - 1; point++)
                if (skew >= inject_skew_s(fsel, point))
                    low = point;
            w = (skew - inject_skew_s(fsel, low)) / (inject_skew_s(fsel, low + 1) - inject_skew_s(fsel, low));
            shift_table = (1.0 - w) * inject_shift_s(fsel, low) + w * inject_shift_s(fsel, low + 1);
        end
    endfunction

    function automatic real injection_shift(input real f_out, input real skew);
        real w;
        w = clamp((f_out - 320e6) / 320e6, 0.0, 1.0);
        injection_shift = (1.0 - w) * shift_table(0, skew) + w * shift_table(1, skew);
    endfunction

endpackage
