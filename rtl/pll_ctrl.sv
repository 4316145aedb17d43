// -----------------------------------------------------------------------------
// pll_ctrl.sv : sequencer, band search, lock detector and registers
// -----------------------------------------------------------------------------

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic       clk_logic,
    output logic       en,
    output logic       vco_en,
    output logic       div_rst,
    output logic       arm,
    output logic       hold,
    output logic       preset,
    output logic [5:0] band,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    // The bias wait covers vgate's RC filter (about 4.6 us) several times over,
    // because the bank search reads frequency and vgate moves it.
    localparam int BIAS_CYCLES     = 2048;
    localparam int START_CYCLES    = 6;
    localparam int SETTLE_CYCLES   = 16;
    localparam int CHECK_SETTLE    = 4;
    localparam int WINDOW_CYCLES   = 1024;
    localparam int CHECK_CYCLES    = 32;
    localparam int CHECK_TOLERANCE = 2;
    localparam int LOCK_WINDOWS    = 3;
    localparam int CLOSE_CYCLES    = 4;

    localparam logic [7:0] TOLERANCE_RESET = 8'h82;

    localparam logic [2:0] ADDR_CONTROL    = 3'd0;
    localparam logic [2:0] ADDR_TOLERANCE  = 3'd1;
    localparam logic [2:0] ADDR_STATUS     = 3'd2;
    localparam logic [2:0] ADDR_MANUAL     = 3'd3;
    localparam logic [2:0] ADDR_BAND       = 3'd4;
    localparam logic [2:0] ADDR_COUNT_LOW  = 3'd5;
    localparam logic [2:0] ADDR_COUNT_HIGH = 3'd6;

    typedef enum logic [3:0] {
        BIAS         = 4'd0,
        START        = 4'd1,
        SEARCH_BEGIN = 4'd2,
        SEARCH       = 4'd3,
        PICK         = 4'd4,
        CLOSE        = 4'd5,
        ACQUIRE      = 4'd6,
        LOCKED       = 4'd7,
        STANDBY      = 4'd8,
        WAKE         = 4'd9,
        CHECK        = 4'd10,
        FAIL         = 4'd11
    } state_t;

    // -------------------------------------------------------------------------
    // Logic clock and resets
    // -------------------------------------------------------------------------

    logic [1:0] ref_reset_sync;
    logic       ref_reset_n;
    logic       clk_half;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_reset_n = ref_reset_sync[1];

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) clk_half <= 1'b0;
        else              clk_half <= ~clk_half;

    assign clk_logic = clk_half;

    logic [1:0] logic_reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) logic_reset_sync <= 2'b00;
        else        logic_reset_sync <= {logic_reset_sync[0], 1'b1};

    assign reset_n = logic_reset_sync[1];
    assign en      = reset_n;

    // -------------------------------------------------------------------------
    // Feedback counter, fb domain
    // -------------------------------------------------------------------------

    // The counter advances on every second fb edge, so it counts fb divided by
    // two (62.5 MHz at lock) and the window count equals the window length.
    logic [1:0]  fb_reset_sync;
    logic        fb_reset_n;
    logic        fb_half;
    logic [11:0] fb_binary;
    logic [11:0] fb_gray;
    logic [11:0] fb_next;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    assign fb_reset_n = fb_reset_sync[1];
    assign fb_next    = fb_binary + 12'd1;

    always_ff @(posedge fb or negedge fb_reset_n)
        if (!fb_reset_n) begin
            fb_half   <= 1'b0;
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_half <= ~fb_half;
            if (fb_half) begin
                fb_binary <= fb_next;
                fb_gray   <= fb_next ^ (fb_next >> 1);
            end
        end

    // -------------------------------------------------------------------------
    // Gray crossing into clk_logic
    // -------------------------------------------------------------------------

    // Only one bit of fb_gray moves per count, so a sample taken during a
    // change reads as the old count or the new one, never as a third value.
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] fb_count;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    always_comb
        for (int i = 0; i < 12; i++)
            fb_count[i] = ^(gray_sync >> i);

    // -------------------------------------------------------------------------
    // Standby synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] standby_sync;
    logic       standby_request;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) standby_sync <= 2'b00;
        else          standby_sync <= {standby_sync[0], standby};

    assign standby_request = standby_sync[1];

    // -------------------------------------------------------------------------
    // Count window
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {
        WINDOW_IDLE   = 2'd0,
        WINDOW_SETTLE = 2'd1,
        WINDOW_COUNT  = 2'd2
    } window_t;

    window_t     window_phase;
    logic [10:0] window_timer;
    logic [11:0] window_origin;
    logic [11:0] window_count;
    logic        window_done;
    logic        window_start;
    logic        window_short;
    logic        window_abort;
    logic        window_is_short;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            window_phase    <= WINDOW_IDLE;
            window_timer    <= '0;
            window_origin   <= '0;
            window_count    <= '0;
            window_done     <= 1'b0;
            window_is_short <= 1'b0;
        end else begin
            window_done <= 1'b0;

            if (window_start) begin
                window_phase    <= WINDOW_SETTLE;
                window_is_short <= window_short;
                window_timer    <= window_short ? 11'(CHECK_SETTLE - 1) : 11'(SETTLE_CYCLES - 1);
            end else if (window_abort) begin
                window_phase <= WINDOW_IDLE;
            end else begin
                case (window_phase)
                    WINDOW_SETTLE:
                        if (window_timer == 0) begin
                            window_phase  <= WINDOW_COUNT;
                            window_origin <= fb_count;
                            window_timer  <= window_is_short ? 11'(CHECK_CYCLES - 1) : 11'(WINDOW_CYCLES - 1);
                        end else begin
                            window_timer <= window_timer - 11'd1;
                        end

                    WINDOW_COUNT:
                        if (window_timer == 0) begin
                            window_phase <= WINDOW_IDLE;
                            window_count <= fb_count - window_origin;
                            window_done  <= 1'b1;
                        end else begin
                            window_timer <= window_timer - 11'd1;
                        end

                    default: ;
                endcase
            end
        end

    // -------------------------------------------------------------------------
    // Count errors against the target
    // -------------------------------------------------------------------------

    logic [7:0]         tolerance_register;
    logic [3:0]         lock_tolerance;
    logic [3:0]         loss_tolerance;
    logic signed [12:0] count_error;
    logic [12:0]        count_distance;
    logic               count_reached;
    logic               in_lock_tolerance;
    logic               beyond_loss_tolerance;
    logic               check_passed;

    assign lock_tolerance = tolerance_register[3:0];
    assign loss_tolerance = tolerance_register[7:4];

    assign count_error    = $signed({1'b0, window_count}) - $signed(13'(WINDOW_CYCLES));
    assign count_distance = count_error < 0 ? 13'(-count_error) : 13'(count_error);
    assign count_reached  = window_count >= 12'(WINDOW_CYCLES);

    assign in_lock_tolerance     = count_distance <= 13'(lock_tolerance);
    assign beyond_loss_tolerance = count_distance >  13'(loss_tolerance);

    assign check_passed = window_count >= 12'(CHECK_CYCLES - CHECK_TOLERANCE)
                       && window_count <= 12'(CHECK_CYCLES + CHECK_TOLERANCE);

    // -------------------------------------------------------------------------
    // Sequencer and band search
    // -------------------------------------------------------------------------

    state_t      state;
    logic [11:0] timer;
    logic [5:0]  result;
    logic [5:0]  trial;
    logic [2:0]  bit_index;
    logic [5:0]  lower_code;
    logic [12:0] held_distance;
    logic        held_lower;
    logic [1:0]  matched_windows;
    logic        band_valid;
    logic        recalibrate_pending;
    logic        recalibrate_taken;
    logic        override;
    logic [5:0]  manual_band;
    logic [5:0]  accepted;

    assign accepted = count_reached ? trial : result;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            state             <= BIAS;
            timer             <= 12'(BIAS_CYCLES - 1);
            vco_en            <= 1'b0;
            div_rst           <= 1'b1;
            arm               <= 1'b0;
            hold              <= 1'b1;
            preset            <= 1'b0;
            band              <= '0;
            lock              <= 1'b0;
            cal_fail          <= 1'b0;
            band_valid        <= 1'b0;
            result            <= '0;
            trial             <= '0;
            bit_index         <= '0;
            lower_code          <= '0;
            held_distance <= '0;
            held_lower <= 1'b0;
            matched_windows           <= '0;
            window_start      <= 1'b0;
            window_short      <= 1'b0;
            window_abort      <= 1'b0;
            recalibrate_taken <= 1'b0;
        end else begin
            window_start      <= 1'b0;
            window_short      <= 1'b0;
            window_abort      <= 1'b0;
            recalibrate_taken <= 1'b0;

            case (state)

                // bias settling, vint preset
                BIAS: begin
                    preset <= 1'b1;
                    hold   <= 1'b1;
                    if (timer == 0) begin
                        state   <= START;
                        timer   <= 12'(START_CYCLES - 1);
                        vco_en  <= 1'b1;
                        div_rst <= 1'b0;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                // oscillator start-up
                START:
                    if (timer == 0) begin
                        state <= SEARCH_BEGIN;
                    end else begin
                        timer <= timer - 12'd1;
                    end

                // loop open, vint at vmid, dividers running
                SEARCH_BEGIN: begin
                    preset            <= 1'b1;
                    hold              <= 1'b1;
                    lock              <= 1'b0;
                    cal_fail          <= 1'b0;
                    band_valid        <= 1'b0;
                    recalibrate_taken <= 1'b1;
                    window_abort      <= 1'b1;
                    if (override) begin
                        band  <= manual_band;
                        state <= CLOSE;
                        timer <= 12'(CLOSE_CYCLES - 1);
                    end else begin
                        arm          <= 1'b1;
                        result       <= '0;
                        trial        <= 6'b100000;
                        band         <= 6'b100000;
                        bit_index    <= 3'd5;
                        state        <= SEARCH;
                        window_start <= 1'b1;
                    end
                end

                // one bit a window, a higher code gives a lower frequency
                SEARCH:
                    if (window_done) begin
                        result <= accepted;
                        if (bit_index == 0) begin
                            state <= PICK;
                            if (count_reached) begin
                                lower_code          <= trial;
                                held_distance <= count_distance;
                                held_lower <= 1'b1;
                                if (trial == 6'd63) begin
                                    if (count_distance == 0) begin
                                        band  <= trial;
                                        state <= CLOSE;
                                        timer <= 12'(CLOSE_CYCLES - 1);
                                    end else begin
                                        state <= FAIL;
                                    end
                                end else begin
                                    band         <= trial + 6'd1;
                                    window_start <= 1'b1;
                                end
                            end else begin
                                lower_code          <= trial - 6'd1;
                                held_distance <= count_distance;
                                held_lower <= 1'b0;
                                band              <= trial - 6'd1;
                                window_start      <= 1'b1;
                            end
                        end else begin
                            trial        <= accepted | (6'd1 << (bit_index - 3'd1));
                            band         <= accepted | (6'd1 << (bit_index - 3'd1));
                            bit_index    <= bit_index - 3'd1;
                            window_start <= 1'b1;
                        end
                    end

                // nearer of the two codes around the target
                PICK:
                    if (window_done) begin
                        state <= CLOSE;
                        timer <= 12'(CLOSE_CYCLES - 1);
                        if (held_lower) begin
                            if (count_distance < held_distance) band <= lower_code + 6'd1;
                            else                                    band <= lower_code;
                        end else if (lower_code == 0 && !count_reached) begin
                            state <= FAIL;
                        end else begin
                            if (held_distance < count_distance) band <= lower_code + 6'd1;
                            else                                    band <= lower_code;
                        end
                    end

                // divider held while hold and preset open, then released
                CLOSE: begin
                    if (timer == 12'(CLOSE_CYCLES - 1)) begin
                        arm <= 1'b0;
                    end else if (timer == 12'(CLOSE_CYCLES / 2)) begin
                        preset <= 1'b0;
                        hold   <= 1'b0;
                    end
                    if (timer == 0) begin
                        arm          <= 1'b1;
                        state        <= ACQUIRE;
                        matched_windows      <= '0;
                        window_start <= 1'b1;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                ACQUIRE:
                    if (recalibrate_pending) begin
                        state <= SEARCH_BEGIN;
                    end else if (window_done) begin
                        window_start <= 1'b1;
                        if (beyond_loss_tolerance) begin
                            state        <= SEARCH_BEGIN;
                            window_start <= 1'b0;
                        end else if (!in_lock_tolerance) begin
                            matched_windows <= '0;
                        end else if (matched_windows == 2'(LOCK_WINDOWS - 1)) begin
                            state      <= LOCKED;
                            lock       <= 1'b1;
                            band_valid <= 1'b1;
                        end else begin
                            matched_windows <= matched_windows + 2'd1;
                        end
                    end

                LOCKED:
                    if (recalibrate_pending) begin
                        state <= SEARCH_BEGIN;
                    end else if (standby_request) begin
                        state        <= STANDBY;
                        lock         <= 1'b0;
                        vco_en       <= 1'b0;
                        div_rst      <= 1'b1;
                        arm          <= 1'b0;
                        hold         <= 1'b1;
                        window_abort <= 1'b1;
                    end else if (window_done) begin
                        if (beyond_loss_tolerance) begin
                            state      <= SEARCH_BEGIN;
                            lock       <= 1'b0;
                            band_valid <= 1'b0;
                        end else begin
                            window_start <= 1'b1;
                        end
                    end

                // oscillator off, dividers held, vint isolated, band kept
                STANDBY:
                    if (!standby_request) begin
                        state   <= WAKE;
                        timer   <= 12'(START_CYCLES - 1);
                        vco_en  <= 1'b1;
                        div_rst <= 1'b0;
                    end

                // the divider's release raises run, which closes the loop
                WAKE:
                    if (timer == 0) begin
                        state        <= CHECK;
                        arm          <= 1'b1;
                        hold         <= 1'b0;
                        window_start <= 1'b1;
                        window_short <= 1'b1;
                    end else begin
                        timer <= timer - 12'd1;
                    end

                // short count after wake, then the normal windows resume
                CHECK:
                    if (window_done) begin
                        if (check_passed) begin
                            state        <= LOCKED;
                            lock         <= 1'b1;
                            window_start <= 1'b1;
                        end else begin
                            state      <= SEARCH_BEGIN;
                            band_valid <= 1'b0;
                        end
                    end

                // no code brackets the target
                FAIL: begin
                    cal_fail <= 1'b1;
                    lock     <= 1'b0;
                    arm      <= 1'b0;
                    hold     <= 1'b1;
                    preset   <= 1'b1;
                    if (recalibrate_pending) state <= SEARCH_BEGIN;
                end

                default: state <= SEARCH_BEGIN;
            endcase
        end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [11:0] last_count;
    logic [3:0]  count_high_shadow;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            tolerance_register  <= TOLERANCE_RESET;
            recalibrate_pending <= 1'b0;
            override            <= 1'b0;
            manual_band         <= '0;
            last_count          <= '0;
        end else begin
            if (window_done && !window_is_short) last_count <= window_count;

            if (recalibrate_taken) recalibrate_pending <= 1'b0;

            if (reg_we)
                case (reg_addr)
                    ADDR_CONTROL: begin
                        if (reg_wdata[0]) recalibrate_pending <= 1'b1;
                        override <= reg_wdata[1];
                    end
                    ADDR_TOLERANCE: tolerance_register <= reg_wdata;
                    ADDR_MANUAL:    manual_band        <= reg_wdata[5:0];
                    default: ;
                endcase
        end

    // Reading the low byte of the count keeps its high bits, so a window that
    // ends between the two reads cannot tear the value.
    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            reg_rdata         <= '0;
            count_high_shadow <= '0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL:    reg_rdata <= {6'd0, override, recalibrate_pending};
                ADDR_TOLERANCE:  reg_rdata <= tolerance_register;
                ADDR_STATUS:     reg_rdata <= {state, 1'b0, band_valid, cal_fail, lock};
                ADDR_MANUAL:     reg_rdata <= {2'd0, manual_band};
                ADDR_BAND:       reg_rdata <= {2'd0, band};
                ADDR_COUNT_LOW:  reg_rdata <= last_count[7:0];
                ADDR_COUNT_HIGH: reg_rdata <= {4'd0, count_high_shadow};
                default:         reg_rdata <= '0;
            endcase
            if (reg_addr == ADDR_COUNT_LOW) count_high_shadow <= last_count[11:8];
        end

endmodule
