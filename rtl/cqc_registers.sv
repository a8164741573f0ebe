// ----------------------------------------------------------------------------
// cqc_registers.sv   Register block on the reference clock
// ----------------------------------------------------------------------------
module cqc_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        enable,
    output logic        mode,
    output logic        auto_relock,
    output logic        tracking,
    output logic [5:0]  threshold,
    output logic        restart_request,
    input  logic        loss,
    input  logic [3:0]  state,
    input  logic [3:0]  failure,
    input  logic        locked,
    input  logic [3:0]  band,
    input  logic [6:0]  pre_cur,
    input  logic [1:0]  pre_cap,
    input  logic [3:0]  pump_trim,
    input  logic [2:0]  samp_trim,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [11:0] fb_count,
    input  logic [11:0] mon_count
);

    // Addresses
    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] FAILURE     = 4'h2;
    localparam logic [3:0] BAND        = 4'h3;
    localparam logic [3:0] PRE_CUR     = 4'h4;
    localparam logic [3:0] PRE_CAP     = 4'h5;
    localparam logic [3:0] PUMP_TRIM   = 4'h6;
    localparam logic [3:0] SAMP_TRIM   = 4'h7;
    localparam logic [3:0] TRACK       = 4'h8;
    localparam logic [3:0] LOW_COUNT   = 4'h9;
    localparam logic [3:0] HIGH_COUNT  = 4'hA;
    localparam logic [3:0] GAIN_UPPER  = 4'hB;
    localparam logic [3:0] FB_COUNT    = 4'hC;
    localparam logic [3:0] MON_COUNT   = 4'hD;
    localparam logic [3:0] COUNT_UPPER = 4'hE;

    logic sticky_loss;
    logic write_clk;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // Clocked only when a write, a pending restart request or a loss can
    // change a register
    cqc_clock_gate write_gate (
        .clk       (clk),
        .enable    (reg_we || restart_request || loss),
        .gated_clk (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n)
        if (!rst_n) begin
            enable          <= 1'b1;
            mode            <= 1'b0;
            auto_relock     <= 1'b1;
            tracking        <= 1'b1;
            threshold       <= 6'd48;
            restart_request <= 1'b0;
            sticky_loss     <= 1'b0;
        end else begin
            restart_request <= 1'b0;

            if (reg_we && reg_addr == CONTROL) begin
                enable          <= reg_wdata[0];
                mode            <= reg_wdata[1];
                auto_relock     <= reg_wdata[2];
                tracking        <= reg_wdata[3];
                restart_request <= reg_wdata[1] != mode;
            end

            if (reg_we && reg_addr == TRACK)
                threshold <= reg_wdata[5:0];

            // A loss in the same cycle as the clear wins
            if (loss)
                sticky_loss <= 1'b1;
            else if (reg_we && reg_addr == CONTROL && reg_wdata[4])
                sticky_loss <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb
        case (reg_addr)
            CONTROL:     reg_rdata = {4'd0, tracking, auto_relock, mode, enable};
            STATUS:      reg_rdata = {2'd0, sticky_loss, locked, state};
            FAILURE:     reg_rdata = {4'd0, failure};
            BAND:        reg_rdata = {4'd0, band};
            PRE_CUR:     reg_rdata = {1'b0, pre_cur};
            PRE_CAP:     reg_rdata = {6'd0, pre_cap};
            PUMP_TRIM:   reg_rdata = {4'd0, pump_trim};
            SAMP_TRIM:   reg_rdata = {5'd0, samp_trim};
            TRACK:       reg_rdata = {2'd0, threshold};
            LOW_COUNT:   reg_rdata = count_low[7:0];
            HIGH_COUNT:  reg_rdata = count_high[7:0];
            GAIN_UPPER:  reg_rdata = {count_high[11:8], count_low[11:8]};
            FB_COUNT:    reg_rdata = fb_count[7:0];
            MON_COUNT:   reg_rdata = mon_count[7:0];
            COUNT_UPPER: reg_rdata = {mon_count[11:8], fb_count[11:8]};
            default:     reg_rdata = 8'd0;
        endcase

endmodule
