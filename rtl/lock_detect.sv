// Lock and loss-of-lock detection on fdiv against the reference.
// A tick toggled every WINDOW reference cycles on the falling edge crosses into the fdiv
// domain, which counts fdiv edges between ticks, so the windows are contiguous and every
// edge falls in exactly one. The reference domain keeps a running sum of (count - WINDOW):
// locked is set once the sum stays within +-1 over two windows, and cleared with a lost
// pulse when the sum since then reaches +-2 or when no count arrives for two windows.

module lock_detect #(
    parameter int WINDOW  = 32,
    parameter int TIMEOUT = 2 * WINDOW + 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fdiv,
    output logic       locked,
    output logic       lost,
    output logic [5:0] last_count
);

    localparam int TICK_WIDTH  = $clog2(WINDOW);
    localparam int TIMER_WIDTH = $clog2(TIMEOUT + 1);

    localparam logic [TICK_WIDTH-1:0]  TICK_LAST = TICK_WIDTH'(WINDOW - 1);
    localparam logic [TIMER_WIDTH-1:0] SILENCE   = TIMER_WIDTH'(TIMEOUT);
    localparam logic signed [7:0]      EXPECTED  = 8'(WINDOW);

    // window tick, reference domain
    logic [TICK_WIDTH-1:0]     tick_timer;
    logic                      tick_toggle;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)       tick_timer <= '0;
        else if (!enable) tick_timer <= '0;
        else              tick_timer <= (tick_timer == TICK_LAST) ? '0 : tick_timer + 1'b1;

    // Launched on the falling edge, half a period from the fdiv edges of a locked loop
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)                    tick_toggle <= 1'b0;
        else if (!enable)              tick_toggle <= 1'b0;
        else if (tick_timer == '0)     tick_toggle <= ~tick_toggle;

    // fdiv domain reset, released on fdiv
    logic       detect_rst_n;
    logic [1:0] release_sync;
    logic       fdiv_rst_n;

    assign detect_rst_n = rst_n & enable;

    always_ff @(posedge fdiv or negedge detect_rst_n)
        if (!detect_rst_n) release_sync <= 2'b00;
        else               release_sync <= {release_sync[0], 1'b1};

    assign fdiv_rst_n = release_sync[1];

    // edge count between ticks
    logic [2:0] tick_sync;
    logic [5:0] edges;
    logic [5:0] held;
    logic       done_toggle;
    logic       tick;

    assign tick = tick_sync[1] ^ tick_sync[2];

    always_ff @(posedge fdiv or negedge fdiv_rst_n)
        if (!fdiv_rst_n) begin
            tick_sync   <= 3'b000;
            edges       <= '0;
            held        <= '0;
            done_toggle <= 1'b0;
        end else begin
            tick_sync <= {tick_sync[1:0], tick_toggle};
            if (tick) begin
                held        <= edges;
                edges       <= 6'd1;
                done_toggle <= ~done_toggle;
            end else if (edges != 6'h3f) begin
                edges <= edges + 1'b1;
            end
        end

    // count arrival, reference domain
    logic [2:0] done_sync;
    logic       arrived;

    assign arrived = done_sync[1] ^ done_sync[2];

    always_ff @(posedge ref_clk or negedge detect_rst_n)
        if (!detect_rst_n) done_sync <= 3'b000;
        else               done_sync <= {done_sync[1:0], done_toggle};

    // running sum and verdict
    logic                   primed;
    logic                   second;
    logic signed [1:0]      sum;
    logic signed [7:0]      sum_next;
    logic [TIMER_WIDTH-1:0] silence;

    // held is still here: it changes only WINDOW fdiv cycles after its toggle
    assign sum_next = 8'(sum) + $signed({2'b00, held}) - EXPECTED;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            primed     <= 1'b0;
            second     <= 1'b0;
            sum        <= '0;
            silence    <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            last_count <= '0;
        end else if (!enable) begin
            primed  <= 1'b0;
            second  <= 1'b0;
            sum     <= '0;
            silence <= '0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (arrived) begin
                silence    <= '0;
                last_count <= held;
            end else if (silence == SILENCE) begin
                silence <= '0;
                primed  <= 1'b0;
                second  <= 1'b0;
                sum     <= '0;
                locked  <= 1'b0;
                lost    <= 1'b1;
            end else begin
                silence <= silence + 1'b1;
            end

            // The first count after enable covers a part window and is dropped
            if (arrived && !primed) begin
                primed <= 1'b1;
            end else if (arrived && !locked) begin
                // The sum restarts at lock, so a loss is always two slips from there
                if (sum_next >= -1 && sum_next <= 1) begin
                    sum    <= second ? 2'sd0 : sum_next[1:0];
                    second <= 1'b1;
                    locked <= second;
                end else begin
                    sum    <= '0;
                    second <= 1'b0;
                end
            end else if (arrived) begin
                if (sum_next >= -1 && sum_next <= 1) begin
                    sum <= sum_next[1:0];
                end else begin
                    sum    <= '0;
                    second <= 1'b0;
                    locked <= 1'b0;
                    lost   <= 1'b1;
                end
            end
        end

endmodule
