// Known-answer test of freq_counter on a cnt_tap of period +tap_ps
`timescale 1ps/1ps

module counter_test;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       active  = 1'b0;
    logic       cnt_tap = 1'b0;
    logic [9:0] count;
    int         tap_ps;
    int         window  = 32;
    int         restart = 0;

    freq_counter counter (.ref_clk (ref_clk), .rst_n (rst_n), .active (active), .cnt_tap (cnt_tap),
                          .count (count));

    always #2000 ref_clk = ~ref_clk;

    // cnt_tap edges while the gate is open, the count's known answer
    logic window_gate = 1'b0;
    int   edges;

    always @(negedge ref_clk) window_gate <= active;
    always @(posedge cnt_tap) if (window_gate) edges++;

    initial begin
        if (!$value$plusargs("tap_ps=%d", tap_ps)) $fatal(1, "no +tap_ps");
        #(tap_ps / 3);
        forever #(tap_ps / 2) cnt_tap = ~cnt_tap;
    end

    // active as the sequencer drives it: high for window cycles 0 to cycles - 1
    task automatic measure(input int cycles);
        edges  = 0;
        active = 1'b1;
        repeat (cycles) @(posedge ref_clk);
        active = 1'b0;
        repeat (2) @(posedge ref_clk);
        $display("count = %0d", count);
        $display("edges = %0d", edges);
        repeat (4) @(posedge ref_clk);
        $display("held = %0d", count);
    endtask

    initial begin
        void'($value$plusargs("window=%d", window));
        void'($value$plusargs("restart=%d", restart));
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        measure(window);
        if (restart > 0) begin
            measure(restart);
        end
        $finish;
    end

endmodule
