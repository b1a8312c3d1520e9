// Lock and loss-of-lock detection on fdiv against the reference.
// Locked needs the phase window's bits (the detector's up and down sampled a fixed delay after
// each first edge) clear for CONFIRM consecutive reference cycles, which bounds the frequency
// error to the window's width over CONFIRM periods, and a coarse count guard: fdiv edges counted
// over contiguous windows of WINDOW cycles, whose running sum of (count - WINDOW) stays within
// +-1 over two windows. Lock is lost with a lost pulse when the window is dirty for DIRTY
// consecutive cycles, when the sum since the guard passed reaches +-2, or when no count
// arrives for two windows.

module lock_detect #(
    parameter int WINDOW  = 32,
    parameter int TIMEOUT = 2 * WINDOW + 4,
    parameter int CONFIRM = 32,
    // One dirty sample is ignored in lock, since a metastable synchroniser or a stray
    // reference edge can give one. A real frequency error leaves the window for hundreds of
    // cycles, so four in a row cost 16 ns of reaction and nothing else.
    parameter int DIRTY   = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fdiv,
    input  logic       win_up,
    input  logic       win_dn,
    output logic       locked,
    output logic       lost,
    output logic       clean,
    output logic [5:0] last_count
);

    localparam int TICK_WIDTH    = $clog2(WINDOW);
    localparam int TIMER_WIDTH   = $clog2(TIMEOUT + 1);
    localparam int CONFIRM_WIDTH = $clog2(CONFIRM + 1);
    localparam int DIRTY_WIDTH   = $clog2(DIRTY + 1);

    localparam logic [TICK_WIDTH-1:0]    TICK_LAST = TICK_WIDTH'(WINDOW - 1);
    localparam logic [TIMER_WIDTH-1:0]   SILENCE   = TIMER_WIDTH'(TIMEOUT);
    localparam logic signed [7:0]        EXPECTED  = 8'(WINDOW);
    localparam logic [CONFIRM_WIDTH-1:0] CONFIRMED = CONFIRM_WIDTH'(CONFIRM);
    localparam logic [DIRTY_WIDTH-1:0]   DIRTIED   = DIRTY_WIDTH'(DIRTY);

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

    // phase window, reference domain
    // The window's flops sample about 0.1 ns after the detector's first edge of a cycle, so in
    // lock the bits are still long before the next reference edge; out of lock they can change
    // at any time.
    logic [1:0] up_sync;
    logic [1:0] dn_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            up_sync <= 2'b00;
            dn_sync <= 2'b00;
        end else begin
            up_sync <= {up_sync[0], win_up};
            dn_sync <= {dn_sync[0], win_dn};
        end

    // The bits still hold the last closed loop's samples until the first detector event after
    // pfd_en, which rises half a cycle after enable. That event is sampled by the next
    // reference edge and leaves the synchroniser on the one after, so the first three cycles
    // after enable are not counted.
    logic [1:0]               warmup;
    logic                     settled;
    logic                     dirty;
    logic [CONFIRM_WIDTH-1:0] clean_run;
    logic [DIRTY_WIDTH-1:0]   dirty_run;

    assign settled = warmup == 2'd3;
    assign dirty   = up_sync[1] | dn_sync[1];
    assign clean   = settled && !dirty;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            warmup    <= '0;
            clean_run <= '0;
            dirty_run <= '0;
        end else if (!enable) begin
            warmup    <= '0;
            clean_run <= '0;
            dirty_run <= '0;
        end else if (!settled) begin
            warmup <= warmup + 1'b1;
        end else if (dirty) begin
            clean_run <= '0;
            if (dirty_run != DIRTIED) dirty_run <= dirty_run + 1'b1;
        end else begin
            dirty_run <= '0;
            if (clean_run != CONFIRMED) clean_run <= clean_run + 1'b1;
        end

    // running sum
    logic                   primed;
    logic                   second;
    logic                   guard;
    logic signed [1:0]      sum;
    logic signed [7:0]      sum_next;
    logic                   in_range;
    logic [TIMER_WIDTH-1:0] silence;
    logic                   starved;

    // held is still here: it changes only WINDOW fdiv cycles after its toggle
    assign sum_next = 8'(sum) + $signed({2'b00, held}) - EXPECTED;
    assign in_range = sum_next >= -1 && sum_next <= 1;
    assign starved  = !arrived && silence == SILENCE;

    // verdict
    logic slipped;
    logic drifted;

    assign slipped = arrived && primed && !in_range;
    assign drifted = dirty_run == DIRTIED;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            primed     <= 1'b0;
            second     <= 1'b0;
            guard      <= 1'b0;
            sum        <= '0;
            silence    <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            last_count <= '0;
        end else if (!enable) begin
            primed  <= 1'b0;
            second  <= 1'b0;
            guard   <= 1'b0;
            sum     <= '0;
            silence <= '0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (arrived) begin
                silence    <= '0;
                last_count <= held;
            end else if (starved) begin
                silence <= '0;
            end else begin
                silence <= silence + 1'b1;
            end

            // The first count after enable covers a part window and is dropped. The sum
            // restarts when the guard passes, so a slip loss is always two slips from there.
            if (starved) begin
                primed <= 1'b0;
                second <= 1'b0;
                guard  <= 1'b0;
                sum    <= '0;
            end else if (arrived && !primed) begin
                primed <= 1'b1;
            end else if (slipped) begin
                second <= 1'b0;
                guard  <= 1'b0;
                sum    <= '0;
            end else if (arrived && guard) begin
                sum <= sum_next[1:0];
            end else if (arrived) begin
                sum    <= second ? 2'sd0 : sum_next[1:0];
                second <= 1'b1;
                guard  <= second;
            end

            if (starved) begin
                locked <= 1'b0;
                lost   <= 1'b1;
            end else if (locked && (slipped || drifted)) begin
                locked <= 1'b0;
                lost   <= 1'b1;
                second <= 1'b0;
                guard  <= 1'b0;
                sum    <= '0;
            end else if (!locked && guard && !slipped && clean_run == CONFIRMED) begin
                locked <= 1'b1;
            end
        end

endmodule
