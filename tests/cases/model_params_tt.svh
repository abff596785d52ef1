// ==============================================================================
// model_params_tt.svh  --  hand-written typical parameters of the model
// ==============================================================================
// Written by hand at tt_027C_1v80 for the logic bench, until the model bench's
// characterisation writes this file at tt. The ring table at 27 C is read from
// the ring bench's tuning curves of the schematic sign-off run. The -40 C and
// 125 C tables are estimates (+4% and -6% of the 27 C table). The pump currents
// are estimates that scale 20 uA at 640 MHz with the ring frequency, with the
// sink 2% weaker. TAU_BIAS, BETA_320, BETA_640, OFFSET_S, ARB_OFFSET_S,
// T_RST_S, T_BZ_S and T_BIAS_S are estimates from the plan, not measurements.

localparam real    VDD          = 1.8;
localparam real    TEMP_C       = 27.0;
localparam real    VPRESET      = 1.2546;   // 0.697 * VDD
localparam integer NV           = 5;
localparam real    TAU_BIAS     = 12e-9;
localparam real    BETA_320     = 0.95;
localparam real    BETA_640     = 0.92;
localparam real    C_LOOP       = 2.8e-12;
localparam real    TRIM_A       = 6e-9;
localparam real    D_S          = 120e-12;
localparam real    T_RST_S      = 200e-12;
localparam real    T_BZ_S       = 350e-12;
localparam real    OFFSET_S     = 10e-12;
localparam real    ARB_OFFSET_S = 2e-12;
localparam real    W_S          = 150e-12;
localparam real    T_BIAS_S     = 200e-9;

function automatic real vpoint(input integer point);
    vpoint = 0.7 + (VPRESET - 0.7) * point / (NV - 1);
endfunction

function automatic real ring_hz(input integer tsel, input integer band, input integer point);
    case ({tsel[1:0], band[2:0], point[2:0]})
        {2'd0, 3'd0, 3'd0}: ring_hz = 590.0e6;
        {2'd0, 3'd0, 3'd1}: ring_hz = 695.0e6;
        {2'd0, 3'd0, 3'd2}: ring_hz = 778.0e6;
        {2'd0, 3'd0, 3'd3}: ring_hz = 840.0e6;
        {2'd0, 3'd0, 3'd4}: ring_hz = 889.0e6;
        {2'd0, 3'd1, 3'd0}: ring_hz = 495.0e6;
        {2'd0, 3'd1, 3'd1}: ring_hz = 588.0e6;
        {2'd0, 3'd1, 3'd2}: ring_hz = 665.0e6;
        {2'd0, 3'd1, 3'd3}: ring_hz = 722.0e6;
        {2'd0, 3'd1, 3'd4}: ring_hz = 769.0e6;
        {2'd0, 3'd2, 3'd0}: ring_hz = 415.0e6;
        {2'd0, 3'd2, 3'd1}: ring_hz = 497.0e6;
        {2'd0, 3'd2, 3'd2}: ring_hz = 565.0e6;
        {2'd0, 3'd2, 3'd3}: ring_hz = 619.0e6;
        {2'd0, 3'd2, 3'd4}: ring_hz = 662.0e6;
        {2'd0, 3'd3, 3'd0}: ring_hz = 362.0e6;
        {2'd0, 3'd3, 3'd1}: ring_hz = 438.0e6;
        {2'd0, 3'd3, 3'd2}: ring_hz = 500.0e6;
        {2'd0, 3'd3, 3'd3}: ring_hz = 550.0e6;
        {2'd0, 3'd3, 3'd4}: ring_hz = 589.0e6;
        {2'd0, 3'd4, 3'd0}: ring_hz = 305.0e6;
        {2'd0, 3'd4, 3'd1}: ring_hz = 368.0e6;
        {2'd0, 3'd4, 3'd2}: ring_hz = 422.0e6;
        {2'd0, 3'd4, 3'd3}: ring_hz = 468.0e6;
        {2'd0, 3'd4, 3'd4}: ring_hz = 503.0e6;
        {2'd0, 3'd5, 3'd0}: ring_hz = 275.0e6;
        {2'd0, 3'd5, 3'd1}: ring_hz = 335.0e6;
        {2'd0, 3'd5, 3'd2}: ring_hz = 385.0e6;
        {2'd0, 3'd5, 3'd3}: ring_hz = 428.0e6;
        {2'd0, 3'd5, 3'd4}: ring_hz = 460.0e6;
        {2'd0, 3'd6, 3'd0}: ring_hz = 247.0e6;
        {2'd0, 3'd6, 3'd1}: ring_hz = 302.0e6;
        {2'd0, 3'd6, 3'd2}: ring_hz = 347.0e6;
        {2'd0, 3'd6, 3'd3}: ring_hz = 385.0e6;
        {2'd0, 3'd6, 3'd4}: ring_hz = 415.0e6;
        {2'd0, 3'd7, 3'd0}: ring_hz = 228.0e6;
        {2'd0, 3'd7, 3'd1}: ring_hz = 278.0e6;
        {2'd0, 3'd7, 3'd2}: ring_hz = 320.0e6;
        {2'd0, 3'd7, 3'd3}: ring_hz = 356.0e6;
        {2'd0, 3'd7, 3'd4}: ring_hz = 385.0e6;
        {2'd1, 3'd0, 3'd0}: ring_hz = 613.6e6;
        {2'd1, 3'd0, 3'd1}: ring_hz = 722.8e6;
        {2'd1, 3'd0, 3'd2}: ring_hz = 809.1e6;
        {2'd1, 3'd0, 3'd3}: ring_hz = 873.6e6;
        {2'd1, 3'd0, 3'd4}: ring_hz = 924.6e6;
        {2'd1, 3'd1, 3'd0}: ring_hz = 514.8e6;
        {2'd1, 3'd1, 3'd1}: ring_hz = 611.5e6;
        {2'd1, 3'd1, 3'd2}: ring_hz = 691.6e6;
        {2'd1, 3'd1, 3'd3}: ring_hz = 750.9e6;
        {2'd1, 3'd1, 3'd4}: ring_hz = 799.8e6;
        {2'd1, 3'd2, 3'd0}: ring_hz = 431.6e6;
        {2'd1, 3'd2, 3'd1}: ring_hz = 516.9e6;
        {2'd1, 3'd2, 3'd2}: ring_hz = 587.6e6;
        {2'd1, 3'd2, 3'd3}: ring_hz = 643.8e6;
        {2'd1, 3'd2, 3'd4}: ring_hz = 688.5e6;
        {2'd1, 3'd3, 3'd0}: ring_hz = 376.5e6;
        {2'd1, 3'd3, 3'd1}: ring_hz = 455.5e6;
        {2'd1, 3'd3, 3'd2}: ring_hz = 520.0e6;
        {2'd1, 3'd3, 3'd3}: ring_hz = 572.0e6;
        {2'd1, 3'd3, 3'd4}: ring_hz = 612.6e6;
        {2'd1, 3'd4, 3'd0}: ring_hz = 317.2e6;
        {2'd1, 3'd4, 3'd1}: ring_hz = 382.7e6;
        {2'd1, 3'd4, 3'd2}: ring_hz = 438.9e6;
        {2'd1, 3'd4, 3'd3}: ring_hz = 486.7e6;
        {2'd1, 3'd4, 3'd4}: ring_hz = 523.1e6;
        {2'd1, 3'd5, 3'd0}: ring_hz = 286.0e6;
        {2'd1, 3'd5, 3'd1}: ring_hz = 348.4e6;
        {2'd1, 3'd5, 3'd2}: ring_hz = 400.4e6;
        {2'd1, 3'd5, 3'd3}: ring_hz = 445.1e6;
        {2'd1, 3'd5, 3'd4}: ring_hz = 478.4e6;
        {2'd1, 3'd6, 3'd0}: ring_hz = 256.9e6;
        {2'd1, 3'd6, 3'd1}: ring_hz = 314.1e6;
        {2'd1, 3'd6, 3'd2}: ring_hz = 360.9e6;
        {2'd1, 3'd6, 3'd3}: ring_hz = 400.4e6;
        {2'd1, 3'd6, 3'd4}: ring_hz = 431.6e6;
        {2'd1, 3'd7, 3'd0}: ring_hz = 237.1e6;
        {2'd1, 3'd7, 3'd1}: ring_hz = 289.1e6;
        {2'd1, 3'd7, 3'd2}: ring_hz = 332.8e6;
        {2'd1, 3'd7, 3'd3}: ring_hz = 370.2e6;
        {2'd1, 3'd7, 3'd4}: ring_hz = 400.4e6;
        {2'd2, 3'd0, 3'd0}: ring_hz = 554.6e6;
        {2'd2, 3'd0, 3'd1}: ring_hz = 653.3e6;
        {2'd2, 3'd0, 3'd2}: ring_hz = 731.3e6;
        {2'd2, 3'd0, 3'd3}: ring_hz = 789.6e6;
        {2'd2, 3'd0, 3'd4}: ring_hz = 835.7e6;
        {2'd2, 3'd1, 3'd0}: ring_hz = 465.3e6;
        {2'd2, 3'd1, 3'd1}: ring_hz = 552.7e6;
        {2'd2, 3'd1, 3'd2}: ring_hz = 625.1e6;
        {2'd2, 3'd1, 3'd3}: ring_hz = 678.7e6;
        {2'd2, 3'd1, 3'd4}: ring_hz = 722.9e6;
        {2'd2, 3'd2, 3'd0}: ring_hz = 390.1e6;
        {2'd2, 3'd2, 3'd1}: ring_hz = 467.2e6;
        {2'd2, 3'd2, 3'd2}: ring_hz = 531.1e6;
        {2'd2, 3'd2, 3'd3}: ring_hz = 581.9e6;
        {2'd2, 3'd2, 3'd4}: ring_hz = 622.3e6;
        {2'd2, 3'd3, 3'd0}: ring_hz = 340.3e6;
        {2'd2, 3'd3, 3'd1}: ring_hz = 411.7e6;
        {2'd2, 3'd3, 3'd2}: ring_hz = 470.0e6;
        {2'd2, 3'd3, 3'd3}: ring_hz = 517.0e6;
        {2'd2, 3'd3, 3'd4}: ring_hz = 553.7e6;
        {2'd2, 3'd4, 3'd0}: ring_hz = 286.7e6;
        {2'd2, 3'd4, 3'd1}: ring_hz = 345.9e6;
        {2'd2, 3'd4, 3'd2}: ring_hz = 396.7e6;
        {2'd2, 3'd4, 3'd3}: ring_hz = 439.9e6;
        {2'd2, 3'd4, 3'd4}: ring_hz = 472.8e6;
        {2'd2, 3'd5, 3'd0}: ring_hz = 258.5e6;
        {2'd2, 3'd5, 3'd1}: ring_hz = 314.9e6;
        {2'd2, 3'd5, 3'd2}: ring_hz = 361.9e6;
        {2'd2, 3'd5, 3'd3}: ring_hz = 402.3e6;
        {2'd2, 3'd5, 3'd4}: ring_hz = 432.4e6;
        {2'd2, 3'd6, 3'd0}: ring_hz = 232.2e6;
        {2'd2, 3'd6, 3'd1}: ring_hz = 283.9e6;
        {2'd2, 3'd6, 3'd2}: ring_hz = 326.2e6;
        {2'd2, 3'd6, 3'd3}: ring_hz = 361.9e6;
        {2'd2, 3'd6, 3'd4}: ring_hz = 390.1e6;
        {2'd2, 3'd7, 3'd0}: ring_hz = 214.3e6;
        {2'd2, 3'd7, 3'd1}: ring_hz = 261.3e6;
        {2'd2, 3'd7, 3'd2}: ring_hz = 300.8e6;
        {2'd2, 3'd7, 3'd3}: ring_hz = 334.6e6;
        {2'd2, 3'd7, 3'd4}: ring_hz = 361.9e6;
        default:                 ring_hz = 0.0;
    endcase
endfunction

function automatic real isrc_a(input integer band, input integer point);
    case ({band[2:0], point[2:0]})
        {3'd0, 3'd0}: isrc_a = 1.844e-05;
        {3'd0, 3'd1}: isrc_a = 2.172e-05;
        {3'd0, 3'd2}: isrc_a = 2.431e-05;
        {3'd0, 3'd3}: isrc_a = 2.625e-05;
        {3'd0, 3'd4}: isrc_a = 2.778e-05;
        {3'd1, 3'd0}: isrc_a = 1.547e-05;
        {3'd1, 3'd1}: isrc_a = 1.838e-05;
        {3'd1, 3'd2}: isrc_a = 2.078e-05;
        {3'd1, 3'd3}: isrc_a = 2.256e-05;
        {3'd1, 3'd4}: isrc_a = 2.403e-05;
        {3'd2, 3'd0}: isrc_a = 1.297e-05;
        {3'd2, 3'd1}: isrc_a = 1.553e-05;
        {3'd2, 3'd2}: isrc_a = 1.766e-05;
        {3'd2, 3'd3}: isrc_a = 1.934e-05;
        {3'd2, 3'd4}: isrc_a = 2.069e-05;
        {3'd3, 3'd0}: isrc_a = 1.131e-05;
        {3'd3, 3'd1}: isrc_a = 1.369e-05;
        {3'd3, 3'd2}: isrc_a = 1.563e-05;
        {3'd3, 3'd3}: isrc_a = 1.719e-05;
        {3'd3, 3'd4}: isrc_a = 1.841e-05;
        {3'd4, 3'd0}: isrc_a = 9.531e-06;
        {3'd4, 3'd1}: isrc_a = 1.150e-05;
        {3'd4, 3'd2}: isrc_a = 1.319e-05;
        {3'd4, 3'd3}: isrc_a = 1.462e-05;
        {3'd4, 3'd4}: isrc_a = 1.572e-05;
        {3'd5, 3'd0}: isrc_a = 8.594e-06;
        {3'd5, 3'd1}: isrc_a = 1.047e-05;
        {3'd5, 3'd2}: isrc_a = 1.203e-05;
        {3'd5, 3'd3}: isrc_a = 1.337e-05;
        {3'd5, 3'd4}: isrc_a = 1.438e-05;
        {3'd6, 3'd0}: isrc_a = 7.719e-06;
        {3'd6, 3'd1}: isrc_a = 9.438e-06;
        {3'd6, 3'd2}: isrc_a = 1.084e-05;
        {3'd6, 3'd3}: isrc_a = 1.203e-05;
        {3'd6, 3'd4}: isrc_a = 1.297e-05;
        {3'd7, 3'd0}: isrc_a = 7.125e-06;
        {3'd7, 3'd1}: isrc_a = 8.688e-06;
        {3'd7, 3'd2}: isrc_a = 1.000e-05;
        {3'd7, 3'd3}: isrc_a = 1.113e-05;
        {3'd7, 3'd4}: isrc_a = 1.203e-05;
        default:             isrc_a = 0.0;
    endcase
endfunction

function automatic real isnk_a(input integer band, input integer point);
    isnk_a = 0.98 * isrc_a(band, point);
endfunction
