// ==============================================================================
// mdll_model.sv  --  block models around the real mdll_ctrl
// ==============================================================================
`timescale 1fs/1fs

module mdll_model (
    input  logic       ref_in,
    input  logic       rst_n,
    input  real        temp_c,
    input  real        vctl_start,
    input  real        pump_offset_s,
    input  integer     seed,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       out
);

    logic       refb;
    logic       fb;
    logic       sel;
    wire        div;
    logic       both;
    logic       early;
    logic       wide;
    logic       en;
    logic       ready;
    logic [2:0] band;
    logic [5:0] trim;
    logic       inject_en;
    logic       pump_en;
    logic       preset;
    logic       strobe;
    logic       charge_strobe;
    real        vctl;
    real        error_s;
    real        up_s;
    real        down_s;
    real        charge;
    real        trim_current;

    // The replica stages give refb the ring's own edge, so it is not delayed here.
    assign refb = ref_in;

    // ------------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------------
    mdll_ctrl u_ctrl (
        .ref_clk   (ref_in),
        .rst_n     (rst_n),
        .div       (div),
        .early     (early),
        .wide      (wide),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .en        (en),
        .band      (band),
        .trim      (trim),
        .inject_en (inject_en),
        .pump_en   (pump_en),
        .preset    (preset)
    );

    // ------------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------------
    mdll_bias_model u_bias (
        .en    (en),
        .ready (ready)
    );

    mdll_ring_model u_ring (
        .vctl   (vctl),
        .temp_c (temp_c),
        .band   (band),
        .refb   (refb),
        .sel    (sel),
        .lock   (u_ctrl.lock),
        .fb     (fb),
        .out    (out)
    );

    mdll_divider_model u_divider (
        .fb        (fb),
        .both      (both),
        .inject_en (inject_en),
        .sel       (sel),
        .div       (div)
    );

    mdll_detector_model u_detector (
        .refb         (refb),
        .fb           (fb),
        .sel          (sel),
        .inject_en    (inject_en),
        .pump_en      (pump_en),
        .band         (band),
        .vctl         (vctl),
        .extra_offset (pump_offset_s),
        .seed         (seed),
        .both         (both),
        .early        (early),
        .wide         (wide),
        .error_s      (error_s),
        .up_s         (up_s),
        .down_s       (down_s),
        .strobe       (strobe)
    );

    mdll_charge_pump_model u_pump (
        .band          (band),
        .trim          (trim),
        .vctl          (vctl),
        .ready         (ready),
        .pump_en       (pump_en),
        .up_s          (up_s),
        .down_s        (down_s),
        .strobe        (strobe),
        .charge        (charge),
        .charge_strobe (charge_strobe),
        .trim_current  (trim_current)
    );

    mdll_loop_filter_model u_filter (
        .preset        (preset),
        .pump_en       (pump_en),
        .charge        (charge),
        .charge_strobe (charge_strobe),
        .trim_current  (trim_current),
        .vctl_start    (vctl_start),
        .lock          (u_ctrl.lock),
        .vctl          (vctl)
    );

    function automatic integer assertion_failures();
        assertion_failures = u_ring.failures + u_pump.failures + u_filter.failures;
    endfunction

endmodule
