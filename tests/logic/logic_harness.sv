// ----------------------------------------------------------------------------
// logic_harness.sv   cocotb top: reference clock and plant edges
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module logic_harness (
    input  logic         rst_n,
    input  logic [3:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_we,
    output logic [7:0]   reg_rdata,
    output logic         locked,
    output logic         ref_clk,
    output logic [31:0]  observed,
    input  logic [259:0] stimulus
);

    localparam int   SLOTS       = 8;
    localparam int   NO_EDGE     = 16'hFFFF;
    localparam int   PULSE_PS    = 200;
    localparam int   RETIME_PS   = 100;
    localparam real  HALF_REF_PS = 10416.6667;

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
    logic       fb;
    logic       mon;
    logic       early;
    logic       late;
    logic       slip_state;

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
    // Reference clock
    // ------------------------------------------------------------------------

    initial ref_clk = 1'b0;
    always #(HALF_REF_PS) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // Controls read by the bench once a cycle
    // ------------------------------------------------------------------------

    assign observed = {settle, logic_under_test.sequencer.state, locked, pd, samp_trim, fb_sel, force_level,
                       pump_trim, inj_en, pre_cur, pre_cap, band, mode};

    // ------------------------------------------------------------------------
    // Plant edges
    // ------------------------------------------------------------------------

    // The bench writes stimulus at each reference rising edge, with the edge
    // times of that cycle in ps, eight slots each for fb and mon. Bit 259
    // toggles on every write, so an unchanged cycle still schedules its edges.
    // Pulses are 200 ps wide, because the plant's slip hooks put an extra edge
    // within 2 ns of the next one, and the bench refuses edges closer than that.
    initial begin
        fb         = 1'b0;
        mon        = 1'b0;
        early      = 1'b0;
        late       = 1'b0;
        slip_state = 1'b0;
    end

    always @(stimulus) begin
        for (int i = 0; i < SLOTS; i++) begin
            if (stimulus[16*i +: 16] != NO_EDGE) begin
                fb <= #(stimulus[16*i +: 16]) 1'b1;
                fb <= #(stimulus[16*i +: 16] + PULSE_PS) 1'b0;
            end
            if (stimulus[128 + 16*i +: 16] != NO_EDGE) begin
                mon <= #(stimulus[128 + 16*i +: 16]) 1'b1;
                mon <= #(stimulus[128 + 16*i +: 16] + PULSE_PS) 1'b0;
            end
        end
        early      <= #(RETIME_PS) stimulus[256];
        late       <= #(RETIME_PS) stimulus[257];
        slip_state <= #(RETIME_PS) stimulus[258];
    end

endmodule
