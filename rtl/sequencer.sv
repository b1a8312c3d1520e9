// Start-up sequencer: power-up, ILFD trim, band search, release and lock watch.
// Each measurement is a window of SETTLE + WINDOW reference cycles whose cnt_tap count is read
// at the window's last edge, where the codes of the next window are set. The trim is found by
// successive approximation against count A of the locked ILFD and the band against 8N. A failed
// check parks the sequencer with cal_fail set. A loop that does not lock in time raises
// timed_out, then calibrates again under auto_relock or holds without it; the second time-out
// of a start parks it with cal_fail set.

module sequencer #(
    parameter int WINDOW          = 32,
    parameter int SETTLE          = 2,
    parameter int POWER_UP_CYCLES = 25,
    // End-band reach in 1/256 of the target count. In the oscillator bench's schematic runs the
    // end bands span least at ss_hot, and we credit three quarters of that span in frequency.
    // The rest, about 50 mV of the control range, is left for the loop's overshoot while it
    // acquires and for the curve flattening near the end.
    // Band 31 at ss_hot rises 35.6 % from vdd/2 to vdd - 0.15 V. A credit of 26.7 % lets the
    // count lie 21.1 % short of the target.
    parameter int TOP_REACH       = 53,
    // Band 0 at ss_hot falls 45.4 % from vdd/2 to 0.15 V. We credit only two thirds there,
    // 30.3 %, so the count may lie 43.4 % over the target. At three quarters the loop pulled in
    // from 51 % over, overshot to 2.8 % under and settled into the lock window on the zero's
    // 150 ns tail, locking 3.03 us after reset.
    parameter int BOTTOM_REACH    = 111,
    // Windows of WINDOW cycles that ACQUIRE waits for locked. The slowest release to lock in
    // the logic bench and its sweep is 1.14 us (ss_hot, channel 0 three counts inside band 0's
    // reach), and we wait twice that, rounded up to whole windows (2.30 us).
    parameter int ACQUIRE_WINDOWS = 18,
    // Power-up band of each channel, channel 0 in the low five bits: the band the search
    // ends on with the tt tuning fit. The trim is taken on it.
    parameter logic [34:0] START_BANDS = {5'd26, 5'd24, 5'd22, 5'd20, 5'd18, 5'd14, 5'd10}
) (
    input  logic       clk,
    input  logic       rst_n,

    // register controls
    input  logic       enable,
    input  logic       start,
    input  logic       auto_relock,
    input  logic [2:0] channel,
    input  logic [4:0] band_value,
    input  logic       band_override,
    input  logic       band_force,
    input  logic [3:0] trim_value,
    input  logic       trim_override,
    input  logic       trim_force,

    // measurements
    input  logic [9:0] count,
    input  logic       locked,
    input  logic       lost,
    output logic       window_active,
    output logic       detect_enable,
    output logic       timed_out,

    // analog controls
    output logic       en,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic [2:0] p,
    output logic       inj_en,
    output logic       preset,
    output logic       div_rst,
    output logic       pfd_en,

    // status
    output logic [3:0] state_code,
    output logic       cal_fail,
    output logic [9:0] last_count
);

    typedef enum logic [3:0] {
        IDLE           = 4'd0,
        POWER_UP       = 4'd1,
        TRIM_COUNT     = 4'd2,
        TRIM_SEARCH    = 4'd3,
        TRIM_CHECK     = 4'd4,
        BAND_SEARCH    = 4'd5,
        BAND_NEIGHBOUR = 4'd6,
        RELEASE        = 4'd7,
        ACQUIRE        = 4'd8,
        LOCKED         = 4'd9,
        HOLD           = 4'd10,
        REPRESET       = 4'd11,
        FAIL           = 4'd12
    } state_t;

    localparam logic [5:0] LAST          = 6'(WINDOW + SETTLE - 1);
    localparam logic [5:0] COUNTED       = 6'(WINDOW);
    localparam logic [5:0] POWERED       = 6'(POWER_UP_CYCLES - 1);
    localparam logic [5:0] CYCLE_LAST    = 6'(WINDOW - 1);
    localparam logic [7:0] TOP_FACTOR    = 8'(TOP_REACH);
    localparam logic [7:0] BOTTOM_FACTOR = 8'(BOTTOM_REACH);
    localparam int         WAIT_WIDTH    = (ACQUIRE_WINDOWS > 1) ? $clog2(ACQUIRE_WINDOWS) : 1;
    localparam logic [WAIT_WIDTH-1:0] WAITED = WAIT_WIDTH'(ACQUIRE_WINDOWS - 1);

    state_t     state, state_d;
    logic [5:0] timer, timer_d;
    logic [2:0] step, step_d;
    logic [3:0] trim_code, trim_code_d;     // trim + 8
    logic [3:0] trim_kept, trim_kept_d;
    logic [4:0] band_code, band_code_d;
    logic [4:0] tested_band, tested_band_d;
    logic [9:0] tested_count, tested_count_d;
    logic [9:0] count_a, count_a_d;
    logic [2:0] run_channel, run_channel_d;
    logic       fail, fail_d;
    logic [WAIT_WIDTH-1:0] waited, waited_d;
    logic       retried, retried_d;
    logic       expired_d;

    // channel arithmetic
    logic [9:0]  target;
    logic [4:0]  start_band;
    logic [4:0]  restart_band;
    logic [2:0]  table_channel;
    logic [2:0]  run_table_channel;
    logic [3:0]  trim_value_code;

    assign target            = 10'd128 + {3'b000, run_channel, 4'b0000};
    assign trim_value_code   = {~trim_value[3], trim_value[2:0]};
    assign table_channel     = (channel > 3'd6) ? 3'd6 : channel;
    assign run_table_channel = (run_channel > 3'd6) ? 3'd6 : run_channel;
    assign start_band        = band_override ? band_value : START_BANDS[table_channel * 5 +: 5];
    assign restart_band      = band_override ? band_value : START_BANDS[run_table_channel * 5 +: 5];

    // window bookkeeping
    logic in_window;
    logic window_end;

    assign in_window     = state == TRIM_COUNT || state == TRIM_SEARCH || state == TRIM_CHECK
                        || state == BAND_SEARCH || state == BAND_NEIGHBOUR;
    assign window_end    = in_window && timer == LAST;
    assign window_active = in_window && timer < COUNTED;

    // distances to the references
    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    logic       too_fast;
    logic [4:0] band_result;
    logic [3:0] trim_result;
    logic [4:0] pair_low;
    logic [4:0] neighbour;
    logic       take_neighbour;
    logic [4:0] kept_band;
    logic [9:0] kept_count;

    // Frequency rises with both codes, so a count above the reference clears the bit
    assign too_fast    = count > ((state == TRIM_SEARCH) ? count_a : target);
    assign band_result = too_fast ? band_code & ~(5'd1 << step) : band_code;
    assign trim_result = too_fast ? trim_code & ~(4'd1 << step) : trim_code;

    // The last tested band is one of band_result and band_result + 1; the other is measured next
    assign pair_low  = (band_result == 5'd31) ? 5'd30 : band_result;
    assign neighbour = (band_code == pair_low) ? pair_low + 5'd1 : pair_low;

    assign take_neighbour = distance(count, target) < distance(tested_count, target);
    assign kept_band      = take_neighbour ? band_code : tested_band;
    assign kept_count     = take_neighbour ? count : tested_count;

    // End-band reach. Band 31 over the target or band 0 under it has a neighbour on the other
    // side of the channel, so only a shortfall on 31 and an excess on 0 are limited.
    logic [7:0]  reach_factor;
    logic [17:0] reach_product;
    logic [9:0]  reach;
    logic        beyond_reach;

    assign reach_factor  = (kept_band == 5'd31) ? TOP_FACTOR : BOTTOM_FACTOR;
    assign reach_product = {8'd0, target} * {10'd0, reach_factor};
    assign reach         = reach_product[17:8];
    assign beyond_reach  = (kept_band == 5'd31 && kept_count < target && target - kept_count > reach)
                        || (kept_band == 5'd0 && kept_count > target && kept_count - target > reach);

    // next state
    always_comb begin
        state_d        = state;
        timer_d        = timer;
        step_d         = step;
        trim_code_d    = trim_code;
        trim_kept_d    = trim_kept;
        band_code_d    = band_code;
        tested_band_d  = tested_band;
        tested_count_d = tested_count;
        count_a_d      = count_a;
        run_channel_d  = run_channel;
        fail_d         = fail;
        waited_d       = waited;
        retried_d      = retried;
        expired_d      = 1'b0;

        if (!enable) begin
            state_d       = IDLE;
            timer_d       = '0;
            fail_d        = 1'b0;
            retried_d     = 1'b0;
            run_channel_d = channel;
            band_code_d   = start_band;
            trim_code_d   = 4'd8;
        end else if (start) begin
            state_d       = POWER_UP;
            timer_d       = '0;
            fail_d        = 1'b0;
            retried_d     = 1'b0;
            run_channel_d = channel;
            band_code_d   = start_band;
            trim_code_d   = trim_override ? trim_value_code : 4'd8;
        end else begin
            if (in_window)
                timer_d = window_end ? '0 : timer + 1'b1;

            case (state)
                IDLE: begin
                    run_channel_d = channel;
                    band_code_d   = start_band;
                end

                POWER_UP, REPRESET: begin
                    timer_d = timer + 1'b1;
                    if (timer == POWERED) begin
                        timer_d = '0;
                        if (state == POWER_UP && !trim_override) begin
                            state_d = TRIM_COUNT;
                        end else if (!band_override) begin
                            state_d     = BAND_SEARCH;
                            step_d      = 3'd4;
                            band_code_d = 5'b10000;
                        end else begin
                            state_d     = RELEASE;
                            band_code_d = band_value;
                        end
                    end
                end

                TRIM_COUNT: if (window_end) begin
                    count_a_d   = count;
                    state_d     = TRIM_SEARCH;
                    step_d      = 3'd3;
                    trim_code_d = 4'b1000;
                end

                TRIM_SEARCH: if (window_end) begin
                    if (step != 3'd0) begin
                        step_d      = step - 1'b1;
                        trim_code_d = trim_result | (4'd1 << (step - 1'b1));
                    end else begin
                        // Check three codes further from zero, or back towards zero where that
                        // would wrap. A pulled ILFD's count moves with its distance from the
                        // trim at which A was counted (zero), so a check back near zero can
                        // read A again and pass a pulled ILFD. An end code is checked like any
                        // other. The search only ends there while the count is still on the
                        // side of A where it started, so the end code lies nearer the ILFD's
                        // own trim than its check code does.
                        state_d     = TRIM_CHECK;
                        trim_kept_d = trim_result;
                        if (trim_result > 4'd8)
                            trim_code_d = (trim_result <= 4'd12) ? trim_result + 4'd3 : trim_result - 4'd3;
                        else
                            trim_code_d = (trim_result >= 4'd3) ? trim_result - 4'd3 : trim_result + 4'd3;
                    end
                end

                TRIM_CHECK: if (window_end) begin
                    trim_code_d = trim_kept;
                    if (distance(count, count_a) <= 10'd1 && band_override) begin
                        state_d     = RELEASE;
                        band_code_d = band_value;
                    end else if (distance(count, count_a) <= 10'd1) begin
                        state_d     = BAND_SEARCH;
                        step_d      = 3'd4;
                        band_code_d = 5'b10000;
                    end else begin
                        state_d = FAIL;
                        fail_d  = 1'b1;
                    end
                end

                BAND_SEARCH: if (window_end) begin
                    tested_band_d  = band_code;
                    tested_count_d = count;
                    if (step != 3'd0) begin
                        step_d      = step - 1'b1;
                        band_code_d = band_result | (5'd1 << (step - 1'b1));
                    end else begin
                        state_d     = BAND_NEIGHBOUR;
                        band_code_d = neighbour;
                    end
                end

                BAND_NEIGHBOUR: if (window_end) begin
                    band_code_d = kept_band;
                    if (beyond_reach) begin
                        state_d = FAIL;
                        fail_d  = 1'b1;
                    end else begin
                        state_d = RELEASE;
                    end
                end

                RELEASE: begin
                    state_d  = ACQUIRE;
                    timer_d  = '0;
                    waited_d = '0;
                end

                ACQUIRE, LOCKED: begin
                    if (lost) begin
                        if (auto_relock) state_d = REPRESET;
                        else             state_d = HOLD;
                        timer_d = '0;
                    end else if (locked) begin
                        state_d   = LOCKED;
                        retried_d = 1'b0;
                    end else if (state == ACQUIRE) begin
                        timer_d = (timer == CYCLE_LAST) ? '0 : timer + 1'b1;
                        if (timer == CYCLE_LAST) begin
                            waited_d = waited + 1'b1;
                            // The first time-out of a start calibrates again or holds, the
                            // second fails
                            if (waited == WAITED) begin
                                timer_d   = '0;
                                expired_d = 1'b1;
                                if (retried) begin
                                    state_d = FAIL;
                                    fail_d  = 1'b1;
                                end else if (auto_relock) begin
                                    state_d     = POWER_UP;
                                    retried_d   = 1'b1;
                                    band_code_d = restart_band;
                                    trim_code_d = trim_override ? trim_value_code : 4'd8;
                                end else begin
                                    state_d = HOLD;
                                end
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // state and outputs
    logic closed_d;
    logic divider_reset_d;

    assign closed_d        = state_d == ACQUIRE || state_d == LOCKED || state_d == HOLD;
    assign divider_reset_d = state_d == IDLE || state_d == POWER_UP || state_d == RELEASE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            step          <= '0;
            trim_code     <= 4'd8;
            trim_kept     <= 4'd8;
            band_code     <= '0;
            tested_band   <= '0;
            tested_count  <= '0;
            count_a       <= '0;
            run_channel   <= '0;
            fail          <= 1'b0;
            waited        <= '0;
            retried       <= 1'b0;
            last_count    <= '0;
            timed_out     <= 1'b0;
            en            <= 1'b0;
            band          <= '0;
            trim          <= '0;
            p             <= '0;
            inj_en        <= 1'b1;
            preset        <= 1'b1;
            div_rst       <= 1'b1;
            detect_enable <= 1'b0;
        end else begin
            state        <= state_d;
            timer        <= timer_d;
            step         <= step_d;
            trim_code    <= trim_code_d;
            trim_kept    <= trim_kept_d;
            band_code    <= band_code_d;
            tested_band  <= tested_band_d;
            tested_count <= tested_count_d;
            count_a      <= count_a_d;
            run_channel  <= run_channel_d;
            fail         <= fail_d;
            waited       <= waited_d;
            retried      <= retried_d;
            timed_out    <= expired_d;
            if (window_end)
                last_count <= count;

            en      <= state_d != IDLE;
            band    <= band_force ? band_value : band_code_d;
            trim    <= trim_force ? trim_value : {~trim_code_d[3], trim_code_d[2:0]};
            p       <= run_channel_d;
            inj_en  <= state_d != TRIM_SEARCH;
            div_rst <= divider_reset_d;
            // Preset returns only after pfd_en has fallen, so the pump is never live under it
            preset  <= !closed_d && !pfd_en;
            detect_enable <= closed_d;
        end

    // On the falling edge, so that the detector never wakes or sleeps on a reference edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) pfd_en <= 1'b0;
        else        pfd_en <= detect_enable && !preset;

    assign state_code = state;
    assign cal_fail   = fail;

endmodule
