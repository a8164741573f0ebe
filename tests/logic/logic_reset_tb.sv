// ----------------------------------------------------------------------------
// logic_reset_tb.sv   Reset in the middle of activity, then unknowns
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module logic_reset_tb;

    localparam real HALF_REF_PS = 10416.6667;
    localparam real HALF_FB_PS  = 9973.3;
    localparam real HALF_MON_PS = 7019.9;
    localparam int  BEFORE      = 600;
    localparam int  HELD        = 5;
    localparam int  SETTLE      = 3;
    localparam int  WATCH       = 3000;
    localparam int  OUTPUTS     = 13;
    localparam int  ADDRESSES   = 16;

    logic       ref_clk = 1'b0;
    logic       fb      = 1'b0;
    logic       mon     = 1'b0;
    logic       rst_n   = 1'b1;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       early;
    logic       late;
    logic       slip_state;
    logic [7:0] reg_rdata;
    logic       locked;
    logic       mode;
    logic [3:0] band;
    logic [1:0] pre_cap;
    logic [6:0] pre_cur;
    logic       inj_en;
    logic [3:0] pump_trim;
    logic [1:0] force_level;
    logic       fb_sel;
    logic [2:0] samp_trim;
    logic       pd;
    logic       settle;

    cqc_logic logic_under_test (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .locked      (locked),
        .mode        (mode),
        .band        (band),
        .pre_cap     (pre_cap),
        .pre_cur     (pre_cur),
        .inj_en      (inj_en),
        .pump_trim   (pump_trim),
        .force_level (force_level),
        .fb_sel      (fb_sel),
        .samp_trim   (samp_trim),
        .pd          (pd),
        .settle      (settle),
        .fb          (fb),
        .mon         (mon),
        .early       (early),
        .late        (late),
        .slip_state  (slip_state)
    );

    // ------------------------------------------------------------------------
    // Clocks unrelated to each other
    // ------------------------------------------------------------------------

    always #(HALF_REF_PS) ref_clk = ~ref_clk;
    always #(HALF_FB_PS)  fb      = ~fb;
    always #(HALF_MON_PS) mon     = ~mon;

    // ------------------------------------------------------------------------
    // Random bus and sampler activity
    // ------------------------------------------------------------------------

    int seed = 1;

    always @(negedge ref_clk) begin
        reg_addr   <= 4'($urandom(seed));
        reg_wdata  <= 8'($urandom(seed));
        reg_we     <= ($urandom(seed) % 8) == 0;
        early      <= $urandom(seed) % 2;
        late       <= $urandom(seed) % 2;
        slip_state <= $urandom(seed) % 2;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs after reset
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0]   output_unknown;
    logic [ADDRESSES-1:0] read_unknown;
    int                   unknown;

    function automatic logic has_unknown(input logic [7:0] value);
        return ^value === 1'bx;
    endfunction

    initial begin
        seed           = 1;
        output_unknown = '0;
        read_unknown   = '0;

        // Activity from power-up, before any reset
        repeat (BEFORE) @(posedge ref_clk);

        // Reset asserted and released away from the clock edges
        #(3100.0) rst_n = 1'b0;
        repeat (HELD) @(posedge ref_clk);
        #(5300.0) rst_n = 1'b1;
        repeat (SETTLE) @(posedge ref_clk);

        repeat (WATCH) begin
            @(posedge ref_clk);
            #(1000.0);
            output_unknown |= {has_unknown({7'd0, settle}), has_unknown({7'd0, locked}), has_unknown({7'd0, mode}), has_unknown({4'd0, band}),
                               has_unknown({6'd0, pre_cap}), has_unknown({1'd0, pre_cur}),
                               has_unknown({7'd0, inj_en}), has_unknown({4'd0, pump_trim}),
                               has_unknown({6'd0, force_level}), has_unknown({7'd0, fb_sel}),
                               has_unknown({5'd0, samp_trim}), has_unknown({7'd0, pd}),
                               has_unknown(reg_rdata)};
            if (has_unknown(reg_rdata))
                read_unknown[reg_addr] = 1'b1;
        end

        unknown = $countones(output_unknown[OUTPUTS-1:1]) + $countones(read_unknown);
        if (output_unknown[12]) $display("unknown output: settle");
        if (output_unknown[11]) $display("unknown output: locked");
        if (output_unknown[10]) $display("unknown output: mode");
        if (output_unknown[9])  $display("unknown output: band");
        if (output_unknown[8])  $display("unknown output: pre_cap");
        if (output_unknown[7])  $display("unknown output: pre_cur");
        if (output_unknown[6])  $display("unknown output: inj_en");
        if (output_unknown[5])  $display("unknown output: pump_trim");
        if (output_unknown[4])  $display("unknown output: force_level");
        if (output_unknown[3])  $display("unknown output: fb_sel");
        if (output_unknown[2])  $display("unknown output: samp_trim");
        if (output_unknown[1])  $display("unknown output: pd");
        for (int address = 0; address < ADDRESSES; address++)
            if (read_unknown[address]) $display("unknown output: reg_rdata at address %0d", address);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
