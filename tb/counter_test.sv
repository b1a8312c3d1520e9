// Known-answer test of freq_counter: one 32-cycle window on a cnt_tap of period +tap_ps
`timescale 1ps/1ps

module counter_test;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       active  = 1'b0;
    logic       cnt_tap = 1'b0;
    logic [9:0] count;
    int         tap_ps;

    freq_counter counter (.ref_clk (ref_clk), .rst_n (rst_n), .active (active), .cnt_tap (cnt_tap),
                          .count (count));

    always #2000 ref_clk = ~ref_clk;

    initial begin
        if (!$value$plusargs("tap_ps=%d", tap_ps)) $fatal(1, "no +tap_ps");
        #(tap_ps / 3);
        forever #(tap_ps / 2) cnt_tap = ~cnt_tap;
    end

    initial begin
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // active as the sequencer drives it: high for window cycles 0 to 31
        active = 1'b1;
        repeat (32) @(posedge ref_clk);
        active = 1'b0;
        repeat (2) @(posedge ref_clk);
        $display("count = %0d", count);
        $finish;
    end

endmodule
