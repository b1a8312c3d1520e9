// Counts cnt_tap edges over a window that the reference domain opens and closes.
// The gate is launched on the reference's falling edge and crosses to cnt_tap through a
// two-flop synchroniser, so start and stop see the same latency and the count covers the
// gate's length to within one cnt_tap period. The count holds after the gate closes and is
// read by the reference domain only while it is still.

module freq_counter #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             cnt_tap,
    output logic [WIDTH-1:0] count
);

    // gate, reference's falling edge
    logic gate;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) gate <= 1'b0;
        else        gate <= active;

    // reset released on cnt_tap
    logic [1:0] release_sync;
    logic       tap_rst_n;

    always_ff @(posedge cnt_tap or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign tap_rst_n = release_sync[1];

    // gate synchroniser and counter
    logic [2:0]       gate_sync;
    logic [WIDTH-1:0] tally;
    logic             full;

    // We keep the saturation compare off the increment, the counter's longest path. The tally
    // wraps freely, a sticky bit catches its first carry out, and the count reads all ones
    // from then on.
    always_ff @(posedge cnt_tap or negedge tap_rst_n)
        if (!tap_rst_n) begin
            gate_sync <= 3'b000;
            tally     <= '0;
            full      <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (gate_sync[1] && !gate_sync[2]) begin
                tally <= 1;
                full  <= 1'b0;
            end else if (gate_sync[1]) begin
                tally <= tally + 1'b1;
                if (&tally) full <= 1'b1;
            end
        end

    assign count = tally | {WIDTH{full}};

endmodule
