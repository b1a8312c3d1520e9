// Reset test: no output bit may be unknown in the 64 cycles after reset
`timescale 1ps/1ps

module reset_test;

    localparam int CYCLES = 64;
    localparam int WIDTH  = 56;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        fdiv    = 1'b0;
    logic        cnt_tap = 1'b0;
    logic        win_up  = 1'b0;
    logic        win_dn  = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = 8'd0;
    logic [31:0] pwdata  = 32'd0;

    logic [31:0] prdata;
    logic        pready, pslverr, irq;
    logic        en, inj_en, preset, div_rst, pfd_en, locked, cal_fail;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic [2:0]  p;
    logic [1:0]  icp;

    hurtleclk_ctrl dut (
        .ref_clk (ref_clk), .rst_n (rst_n), .fdiv (fdiv), .cnt_tap (cnt_tap),
        .win_up (win_up), .win_dn (win_dn),
        .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
        .prdata (prdata), .pready (pready), .pslverr (pslverr), .irq (irq),
        .en (en), .band (band), .trim (trim), .p (p), .icp (icp), .inj_en (inj_en),
        .preset (preset), .div_rst (div_rst), .pfd_en (pfd_en), .locked (locked), .cal_fail (cal_fail)
    );

    always #2000 ref_clk = ~ref_clk;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    int               samples;

    assign outputs = {prdata, pready, pslverr, irq, en, band, trim, p, icp, inj_en, preset,
                      div_rst, pfd_en, locked, cal_fail};

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        if ($bits({prdata, pready, pslverr, irq, en, band, trim, p, icp, inj_en, preset, div_rst,
                   pfd_en, locked, cal_fail}) != WIDTH)
            $fatal(1, "output width is not %0d", WIDTH);
        unknown = '0;
        samples = 0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // Reads of every register keep prdata live; fdiv, cnt_tap and the window stay low
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge ref_clk);
            #100;
            sample();
            psel    = 1'b1;
            penable = cycle % 2;
            paddr   = 8'((cycle / 2) % 6 * 4);
            #1000;
            sample();
            @(negedge ref_clk);
            #100;
            sample();
        end

        $display("reset test: %0d output bits, %0d samples over %0d cycles", WIDTH, samples, CYCLES);
        for (int i = 0; i < WIDTH; i++)
            if (unknown[i]) $display("unknown output bit %0d", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
