// ==============================================================================
// mdll_ctrl.sv  --  MDLL sequencer, band search, trim and registers
// ==============================================================================
module mdll_ctrl #(
    parameter int COUNT_CYCLES  = 64,     // reference cycles of one band count
    parameter int MARGIN_COUNTS = 5       // drift margin above COUNT_CYCLES
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       div,
    input  logic       early,
    input  logic       wide,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       en,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic       inject_en,
    output logic       pump_en,
    output logic       preset
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------
    localparam int THRESHOLD      = COUNT_CYCLES + MARGIN_COUNTS;
    localparam int DIV_BITS       = $clog2(COUNT_CYCLES * 16);
    localparam int TIMER_BITS     = 10;

    localparam int BIAS_CYCLES    = 32;
    localparam int SETTLE_CYCLES  = 8;
    localparam int ACQUIRE_LIMIT  = 512;
    localparam int ACQUIRE_START  = 4;
    localparam int LOCK_CYCLES    = 64;
    localparam int LOSS_CYCLES    = 4;
    localparam int TRIM_SETTLE    = 24;
    localparam int TRIM_VOTES     = 16;

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_BAND   = 3'd1;
    localparam logic [2:0] ADDR_TRIM   = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd3;
    localparam logic [2:0] ADDR_COUNT  = 3'd4;

    if (MARGIN_COUNTS < 3)
        $error("one count must be at most a third of the drift margin");

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        BIAS      = 4'd1,
        BAND      = 4'd2,
        ACQUIRE   = 4'd3,
        TRIM      = 4'd4,
        LOCKED    = 4'd5,
        NO_BAND   = 4'd6,
        TRIM_FAIL = 4'd7
    } state_t;

    // ------------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------------
    logic reset_sync_n;

    mdll_sync u_reset_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (reset_sync_n)
    );

    // ------------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------------
    // The arbiter behind early is metastable at the lock point by design.
    logic early_sync;
    logic wide_sync;

    mdll_sync #(.WIDTH(2)) u_flag_sync (
        .clk   (ref_clk),
        .rst_n (reset_sync_n),
        .d     ({early, wide}),
        .q     ({early_sync, wide_sync})
    );

    // ------------------------------------------------------------------------------
    // Divider count
    // ------------------------------------------------------------------------------
    logic [DIV_BITS-1:0] div_gray;
    logic [DIV_BITS-1:0] div_gray_sync;
    logic [DIV_BITS-1:0] div_count;
    logic [DIV_BITS-1:0] window_start;
    logic [DIV_BITS-1:0] window_count;

    mdll_div_counter #(.WIDTH(DIV_BITS)) u_div_counter (
        .div   (div),
        .rst_n (rst_n),
        .gray  (div_gray)
    );

    mdll_sync #(.WIDTH(DIV_BITS)) u_div_sync (
        .clk   (ref_clk),
        .rst_n (reset_sync_n),
        .d     (div_gray),
        .q     (div_gray_sync)
    );

    for (genvar i = 0; i < DIV_BITS; i++)
        assign div_count[i] = ^div_gray_sync[DIV_BITS-1:i];

    assign window_count = div_count - window_start;

    // ------------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------------
    logic       ctrl_enable;
    logic       ctrl_auto_relock;
    logic       ctrl_manual;
    logic [2:0] band_reg;
    logic [5:0] trim_reg;
    logic [7:0] count_reg;
    logic       lock;
    logic       loss_of_lock;
    logic       trim_done;
    state_t     state;

    logic write_ctrl;
    logic restart;
    logic lock_lost;

    assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;
    assign restart    = write_ctrl && reg_wdata[0] && !ctrl_enable;

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            ctrl_enable      <= 1'b0;
            ctrl_auto_relock <= 1'b0;
            ctrl_manual      <= 1'b0;
        end else if (write_ctrl) begin
            ctrl_enable      <= reg_wdata[0];
            ctrl_auto_relock <= reg_wdata[1];
            ctrl_manual      <= reg_wdata[2];
        end
    end

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            loss_of_lock <= 1'b0;
        else if (lock_lost)
            loss_of_lock <= 1'b1;
        else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1])
            loss_of_lock <= 1'b0;
    end

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'b0, ctrl_manual, ctrl_auto_relock, ctrl_enable};
            ADDR_BAND:   reg_rdata = {5'b0, band_reg};
            ADDR_TRIM:   reg_rdata = {2'b0, trim_reg};
            ADDR_STATUS: reg_rdata = {state, trim_done, state == NO_BAND, loss_of_lock, lock};
            ADDR_COUNT:  reg_rdata = count_reg;
            default:     reg_rdata = 8'h00;
        endcase
    end

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            search_step;
    logic [2:0]            search_band;
    logic                  counting;
    logic [2:0]            trial_band;
    logic                  count_pass;
    logic [2:0]            trim_bit;
    logic [5:0]            trim_offset;
    logic [4:0]            votes;
    logic [5:0]            kept;
    logic [6:0]            clean_cycles;
    logic [2:0]            wide_cycles;
    logic                  inject_request;
    logic                  pump_request;

    assign count_pass = window_count >= DIV_BITS'(THRESHOLD);
    assign trial_band = search_step == 2'd3 ? 3'd0 : search_band | (3'b100 >> search_step);
    assign kept       = votes + early_sync > 5'(TRIM_VOTES / 2) ? trim_offset : trim_offset & ~(6'd1 << trim_bit);
    assign lock_lost  = state == LOCKED && lock && wide_sync && wide_cycles == 3'(LOSS_CYCLES - 1);

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state          <= IDLE;
            timer          <= '0;
            search_step    <= '0;
            search_band    <= '0;
            counting       <= 1'b0;
            window_start   <= '0;
            trim_bit       <= '0;
            trim_offset    <= 6'd32;
            votes          <= '0;
            clean_cycles   <= '0;
            wide_cycles    <= '0;
            lock           <= 1'b0;
            trim_done      <= 1'b0;
            band_reg       <= '0;
            trim_reg       <= '0;
            count_reg      <= '0;
            band           <= '0;
            trim           <= '0;
            en             <= 1'b0;
            inject_request <= 1'b0;
            pump_request   <= 1'b0;
        end else begin
            timer <= timer + 1'b1;

            // host writes of band and trim
            if (reg_we && ctrl_manual && reg_addr == ADDR_BAND)
                band_reg <= reg_wdata[2:0];
            if (reg_we && ctrl_manual && reg_addr == ADDR_TRIM)
                trim_reg <= reg_wdata[5:0];

            // consecutive window flags
            if (wide_sync) begin
                clean_cycles <= '0;
                if (wide_cycles != 3'(LOSS_CYCLES))
                    wide_cycles <= wide_cycles + 1'b1;
            end else begin
                wide_cycles <= '0;
                if (clean_cycles != 7'(LOCK_CYCLES))
                    clean_cycles <= clean_cycles + 1'b1;
            end

            if (write_ctrl && !reg_wdata[0]) begin
                state          <= IDLE;
                en             <= 1'b0;
                lock           <= 1'b0;
                inject_request <= 1'b0;
                pump_request   <= 1'b0;
            end else if (restart || lock_lost && ctrl_auto_relock) begin
                state          <= BIAS;
                timer          <= '0;
                en             <= 1'b1;
                lock           <= 1'b0;
                trim_done      <= 1'b0;
                inject_request <= 1'b0;
                pump_request   <= 1'b0;
                trim_offset    <= 6'd32;
                trim           <= '0;
            end else begin
                case (state)

                    IDLE: ;

                    BIAS:
                        if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            if (ctrl_manual) begin
                                band           <= band_reg;
                                trim           <= trim_reg;
                                state          <= ACQUIRE;
                                inject_request <= 1'b1;
                            end else begin
                                search_step <= '0;
                                search_band <= '0;
                                counting    <= 1'b0;
                                band        <= 3'b100;
                                state       <= BAND;
                            end
                        end

                    // Binary search from the fast end. A band is kept when its
                    // count clears THRESHOLD, and band 0 gets its own count
                    // where the three steps end there.
                    BAND:
                        if (!counting) begin
                            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                                timer        <= '0;
                                counting     <= 1'b1;
                                window_start <= div_count;
                            end
                        end else if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
                            timer     <= '0;
                            counting  <= 1'b0;
                            count_reg <= window_count > DIV_BITS'(255) ? 8'hff : 8'(window_count);
                            if (search_step == 2'd3) begin
                                if (count_pass) begin
                                    band_reg       <= 3'd0;
                                    state          <= ACQUIRE;
                                    inject_request <= 1'b1;
                                end else begin
                                    state <= NO_BAND;
                                end
                            end else if (search_step == 2'd2 && (count_pass ? trial_band : search_band) == 3'd0) begin
                                search_step <= 2'd3;
                                band        <= 3'd0;
                            end else if (search_step == 2'd2) begin
                                band           <= count_pass ? trial_band : search_band;
                                band_reg       <= count_pass ? trial_band : search_band;
                                state          <= ACQUIRE;
                                inject_request <= 1'b1;
                            end else begin
                                search_step <= search_step + 1'b1;
                                search_band <= count_pass ? trial_band : search_band;
                                band        <= (count_pass ? trial_band : search_band) | (3'b010 >> search_step);
                            end
                        end

                    // inject_en leaves on this cycle's falling edge, pump_en and
                    // the preset release on the next one.
                    ACQUIRE: begin
                        pump_request <= 1'b1;
                        if (timer < TIMER_BITS'(ACQUIRE_START))
                            clean_cycles <= '0;
                        if (timer >= TIMER_BITS'(ACQUIRE_START) && clean_cycles == 7'(LOCK_CYCLES)) begin
                            timer <= '0;
                            if (ctrl_manual) begin
                                state <= LOCKED;
                                lock  <= 1'b1;
                            end else begin
                                trim_bit    <= 3'd5;
                                trim_offset <= 6'b100000;
                                trim        <= 6'd0;
                                votes       <= '0;
                                state       <= TRIM;
                            end
                        end else if (timer == TIMER_BITS'(ACQUIRE_LIMIT - 1)) begin
                            state          <= NO_BAND;
                            inject_request <= 1'b0;
                            pump_request   <= 1'b0;
                        end
                    end

                    // Successive approximation in offset binary. early means the
                    // ring lags the arbiter's balance, and a higher code bleeds
                    // more current into vctl, which moves the lock point earlier.
                    TRIM:
                        if (timer >= TIMER_BITS'(TRIM_SETTLE)) begin
                            if (timer == TIMER_BITS'(TRIM_SETTLE + TRIM_VOTES - 1)) begin
                                timer <= '0;
                                votes <= '0;
                                if (trim_bit == 3'd0) begin
                                    trim_offset <= kept;
                                    trim        <= {~kept[5], kept[4:0]};
                                    trim_reg    <= {~kept[5], kept[4:0]};
                                    if (kept == 6'd0 || kept == 6'd63) begin
                                        state <= TRIM_FAIL;
                                    end else begin
                                        state     <= LOCKED;
                                        lock      <= 1'b1;
                                        trim_done <= 1'b1;
                                    end
                                end else begin
                                    trim_bit    <= trim_bit - 1'b1;
                                    trim_offset <= kept | (6'd1 << (trim_bit - 1'b1));
                                    trim        <= {~kept[5], kept[4:0]} | (6'd1 << (trim_bit - 1'b1));
                                end
                            end else begin
                                votes <= votes + early_sync;
                            end
                        end

                    // Without auto_relock the loop keeps running and lock is
                    // qualified again as in ACQUIRE.
                    LOCKED:
                        if (lock_lost)
                            lock <= 1'b0;
                        else if (!lock && clean_cycles == 7'(LOCK_CYCLES))
                            lock <= 1'b1;

                    NO_BAND: begin
                        inject_request <= 1'b0;
                        pump_request   <= 1'b0;
                    end

                    TRIM_FAIL: ;

                    default:
                        state <= IDLE;

                endcase
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Falling-edge hand-over
    // ------------------------------------------------------------------------------
    always_ff @(negedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            inject_en <= 1'b0;
            pump_en   <= 1'b0;
            preset    <= 1'b1;
        end else begin
            inject_en <= inject_request;
            pump_en   <= pump_request && inject_en;
            preset    <= !(pump_request && inject_en);
        end
    end

endmodule
