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
    localparam int LOW_WIDTH  = WIDTH / 2;
    localparam int HIGH_WIDTH = WIDTH - LOW_WIDTH;

    logic [2:0]            gate_sync;
    logic                  load;
    logic [LOW_WIDTH-1:0]  low;
    logic [HIGH_WIDTH-1:0] high;
    logic                  low_full;
    logic                  full;

    assign load = gate_sync[1] && !gate_sync[2];

    // The carry into the high half is registered a count ahead, so that no increment ripples
    // through all ten bits at the fastest trial. low_full equals (low == all ones) after every
    // edge, and a sticky bit catches the first carry out of the high half, so the count still
    // reads all ones from then on.
    always_ff @(posedge cnt_tap or negedge tap_rst_n)
        if (!tap_rst_n) begin
            gate_sync <= 3'b000;
            low       <= '0;
            high      <= '0;
            low_full  <= 1'b0;
            full      <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (load) begin
                low      <= 1;
                high     <= '0;
                low_full <= 1'b0;
                full     <= 1'b0;
            end else if (gate_sync[1]) begin
                low      <= low + 1'b1;
                low_full <= low == {{(LOW_WIDTH - 1){1'b1}}, 1'b0};
                if (low_full) begin
                    high <= high + 1'b1;
                    if (&high) full <= 1'b1;
                end
            end
        end

    assign count = {high, low} | {WIDTH{full}};

endmodule
