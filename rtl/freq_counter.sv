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
    logic [2:0] gate_sync;

    always_ff @(posedge cnt_tap or negedge tap_rst_n)
        if (!tap_rst_n) begin
            gate_sync <= 3'b000;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (gate_sync[1] && !gate_sync[2])
                count <= 1;
            else if (gate_sync[1] && count != {WIDTH{1'b1}})
                count <= count + 1'b1;
        end

endmodule
