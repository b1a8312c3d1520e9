// Calibration and lock control of the hurtleclk PLL, clocked by the reference.
// The sequencer powers the loop up, trims the ILFD and picks the band from cnt_tap counts,
// then closes the loop and watches lock_detect. count crosses from cnt_tap and the lock
// detector's count from fdiv as buses that are still when read, and win_up and win_dn come
// from the lock window's flops and are synchronised in lock_detect.

module hurtleclk_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        cnt_tap,
    input  logic        win_up,
    input  logic        win_dn,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,

    // analog controls
    output logic        en,
    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic [2:0]  p,
    output logic [1:0]  icp,
    output logic        inj_en,
    output logic        preset,
    output logic        div_rst,
    output logic        pfd_en,

    // status
    output logic        locked,
    output logic        cal_fail
);

    logic       enable;
    logic       start;
    logic [2:0] channel;
    logic       auto_relock;
    logic [4:0] band_value;
    logic       band_override;
    logic       band_force;
    logic [3:0] trim_value;
    logic       trim_override;
    logic       trim_force;
    logic [3:0] state_code;
    logic       lost;
    logic       timed_out;
    logic       window_clean;
    logic       window_active;
    logic       detect_enable;
    logic [9:0] count;
    logic [9:0] last_count;
    logic [5:0] detect_count;

    regs registers (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .start         (start),
        .channel       (channel),
        .auto_relock   (auto_relock),
        .icp           (icp),
        .band_value    (band_value),
        .band_override (band_override),
        .band_force    (band_force),
        .trim_value    (trim_value),
        .trim_override (trim_override),
        .trim_force    (trim_force),
        .irq           (irq),
        .state_code    (state_code),
        .locked        (locked),
        .lost          (lost),
        .timed_out     (timed_out),
        .window_clean  (window_clean),
        .cal_fail      (cal_fail),
        .band          (band),
        .trim          (trim),
        .last_count    (last_count),
        .detect_count  (detect_count)
    );

    sequencer control (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .start         (start),
        .auto_relock   (auto_relock),
        .channel       (channel),
        .band_value    (band_value),
        .band_override (band_override),
        .band_force    (band_force),
        .trim_value    (trim_value),
        .trim_override (trim_override),
        .trim_force    (trim_force),
        .count         (count),
        .locked        (locked),
        .lost          (lost),
        .window_active (window_active),
        .detect_enable (detect_enable),
        .timed_out     (timed_out),
        .en            (en),
        .band          (band),
        .trim          (trim),
        .p             (p),
        .inj_en        (inj_en),
        .preset        (preset),
        .div_rst       (div_rst),
        .pfd_en        (pfd_en),
        .state_code    (state_code),
        .cal_fail      (cal_fail),
        .last_count    (last_count)
    );

    freq_counter counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .active  (window_active),
        .cnt_tap (cnt_tap),
        .count   (count)
    );

    lock_detect detector (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (detect_enable),
        .fdiv       (fdiv),
        .win_up     (win_up),
        .win_dn     (win_dn),
        .locked     (locked),
        .lost       (lost),
        .clean      (window_clean),
        .last_count (detect_count)
    );

endmodule
