// APB3 register block in the reference domain, with no wait states.
// A CTRL write whose channel is above 6 is refused whole: CTRL keeps its value, the access
// ends with PSLVERR and STATUS.channel_error is set until written with 1. lock_lost and
// acquire_timeout are sticky in the same way, and lock_lost drives the interrupt with cal_fail
// through the INT enables.

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // controls
    output logic        enable,
    output logic        start,
    output logic [2:0]  channel,
    output logic        auto_relock,
    output logic [1:0]  icp,
    output logic [4:0]  band_value,
    output logic        band_override,
    output logic        band_force,
    output logic [3:0]  trim_value,
    output logic        trim_override,
    output logic        trim_force,
    output logic        irq,

    // status
    input  logic [3:0]  state_code,
    input  logic        locked,
    input  logic        lost,
    input  logic        timed_out,
    input  logic        window_clean,
    input  logic        cal_fail,
    input  logic [4:0]  band,
    input  logic [3:0]  trim,
    input  logic [9:0]  last_count,
    input  logic [5:0]  detect_count
);

    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] BAND   = 6'h02;
    localparam logic [5:0] TRIM   = 6'h03;
    localparam logic [5:0] COUNT  = 6'h04;
    localparam logic [5:0] INT    = 6'h05;

    localparam logic [7:0] WINDOW_CYCLES = 8'd32;
    localparam logic [7:0] SETTLE_CYCLES = 8'd2;

    logic [5:0] word;
    logic       write;
    logic       mapped;
    logic       refused;

    assign word    = paddr[7:2];
    assign write   = psel && penable && pwrite;
    assign mapped  = word <= INT;
    assign refused = word == CTRL && pwdata[4:2] > 3'd6;

    assign pready  = 1'b1;
    assign pslverr = psel && penable && (!mapped || (pwrite && refused));

    // writes
    logic lock_lost;
    logic acquire_timeout;
    logic channel_error;
    logic irq_lock_lost;
    logic irq_cal_fail;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b0;
            start         <= 1'b0;
            channel       <= 3'd0;
            auto_relock   <= 1'b0;
            icp           <= 2'd2;
            band_value    <= 5'd0;
            band_override <= 1'b0;
            band_force    <= 1'b0;
            trim_value    <= 4'd0;
            trim_override <= 1'b0;
            trim_force    <= 1'b0;
            lock_lost       <= 1'b0;
            acquire_timeout <= 1'b0;
            channel_error   <= 1'b0;
            irq_lock_lost <= 1'b1;
            irq_cal_fail  <= 1'b0;
            irq           <= 1'b0;
        end else begin
            start <= 1'b0;

            if (write && word == CTRL) begin
                if (refused) begin
                    channel_error <= 1'b1;
                end else begin
                    enable      <= pwdata[0];
                    start       <= pwdata[1];
                    channel     <= pwdata[4:2];
                    auto_relock <= pwdata[5];
                    icp         <= pwdata[7:6];
                end
            end

            if (write && word == STATUS) begin
                if (pwdata[5]) lock_lost       <= 1'b0;
                if (pwdata[7]) channel_error   <= 1'b0;
                if (pwdata[8]) acquire_timeout <= 1'b0;
            end

            if (write && word == BAND) begin
                band_value    <= pwdata[4:0];
                band_override <= pwdata[8];
                band_force    <= pwdata[9];
            end

            if (write && word == TRIM) begin
                trim_value    <= pwdata[3:0];
                trim_override <= pwdata[8];
                trim_force    <= pwdata[9];
            end

            if (write && word == INT) begin
                irq_lock_lost <= pwdata[0];
                irq_cal_fail  <= pwdata[1];
            end

            // A loss or a time-out in the same cycle as its clear wins
            if (lost || timed_out)
                lock_lost <= 1'b1;
            if (timed_out)
                acquire_timeout <= 1'b1;

            irq <= (lock_lost && irq_lock_lost) || (cal_fail && irq_cal_fail);
        end

    // reads
    always_comb begin
        prdata = 32'd0;
        if (psel) begin
            case (word)
                CTRL:   prdata = {24'd0, icp, auto_relock, channel, 1'b0, enable};
                STATUS: prdata = {22'd0, window_clean, acquire_timeout, channel_error, cal_fail, lock_lost,
                                  locked, state_code};
                BAND:   prdata = {11'd0, band, 6'd0, band_force, band_override, 3'd0, band_value};
                TRIM:   prdata = {12'd0, trim, 6'd0, trim_force, trim_override, 4'd0, trim_value};
                COUNT:  prdata = {SETTLE_CYCLES, WINDOW_CYCLES, detect_count, last_count};
                INT:    prdata = {30'd0, irq_cal_fail, irq_lock_lost};
                default: prdata = 32'd0;
            endcase
        end
    end

endmodule
