// ----------------------------------------------------------------------------
// cqc_logic.sv   Calibration and lock logic of customquadclock
// ----------------------------------------------------------------------------
module cqc_logic (
    input  logic       ref_clk,
    input  logic       rst_n,

    // Register bus
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,

    // Analog core controls
    output logic       mode,
    output logic [3:0] band,
    output logic [1:0] pre_cap,
    output logic [6:0] pre_cur,
    output logic       inj_en,
    output logic [3:0] pump_trim,
    output logic [1:0] force_level,
    output logic       fb_sel,
    output logic [2:0] samp_trim,
    output logic       pd,
    output logic       settle,

    // Analog core outputs
    input  logic       fb,
    input  logic       mon,
    input  logic       early,
    input  logic       late,
    input  logic       slip_state
);

    logic        rst_sync_n;
    logic        early_sync;
    logic        late_sync;
    logic        slip_sync;
    logic [11:0] fb_gray;
    logic [11:0] mon_gray;
    logic        restart;
    logic        boundary;
    logic        valid;
    logic        fb_single;
    logic [11:0] fb_count;
    logic [11:0] mon_count;
    logic        enable;
    logic        auto_relock;
    logic        tracking;
    logic [5:0]  threshold;
    logic        restart_request;
    logic        loss;
    logic [3:0]  state;
    logic [3:0]  failure;
    logic [11:0] count_low;
    logic [11:0] count_high;

    // ------------------------------------------------------------------------
    // Reset and synchronisers
    // ------------------------------------------------------------------------

    cqc_reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    cqc_sync #(.WIDTH(3)) sampler_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .in    ({slip_state, late, early}),
        .out   ({slip_sync, late_sync, early_sync})
    );

    // ------------------------------------------------------------------------
    // Edge counters in the fb and mon domains
    // ------------------------------------------------------------------------

    cqc_gray_counter #(.WIDTH(12)) fb_counter (
        .clk   (fb),
        .rst_n (rst_n),
        .gray  (fb_gray)
    );

    cqc_gray_counter #(.WIDTH(12)) mon_counter (
        .clk   (mon),
        .rst_n (rst_n),
        .gray  (mon_gray)
    );

    cqc_window #(.WIDTH(12)) window (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .restart   (restart),
        .fb_gray   (fb_gray),
        .mon_gray  (mon_gray),
        .boundary  (boundary),
        .valid     (valid),
        .fb_single (fb_single),
        .fb_count  (fb_count),
        .mon_count (mon_count)
    );

    // ------------------------------------------------------------------------
    // Sequencer and registers
    // ------------------------------------------------------------------------

    cqc_sequencer sequencer (
        .clk             (ref_clk),
        .rst_n           (rst_sync_n),
        .enable          (enable),
        .mode            (mode),
        .auto_relock     (auto_relock),
        .tracking        (tracking),
        .threshold       (threshold),
        .restart_request (restart_request),
        .boundary        (boundary),
        .valid           (valid),
        .fb_single       (fb_single),
        .fb_count        (fb_count),
        .mon_count       (mon_count),
        .early           (early_sync),
        .late            (late_sync),
        .slip_state      (slip_sync),
        .restart         (restart),
        .band            (band),
        .pre_cap         (pre_cap),
        .pre_cur         (pre_cur),
        .inj_en          (inj_en),
        .pump_trim       (pump_trim),
        .force_level     (force_level),
        .fb_sel          (fb_sel),
        .samp_trim       (samp_trim),
        .pd              (pd),
        .settle          (settle),
        .state           (state),
        .failure         (failure),
        .locked          (locked),
        .loss            (loss),
        .count_low       (count_low),
        .count_high      (count_high)
    );

    cqc_registers registers (
        .clk             (ref_clk),
        .rst_n           (rst_sync_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .enable          (enable),
        .mode            (mode),
        .auto_relock     (auto_relock),
        .tracking        (tracking),
        .threshold       (threshold),
        .restart_request (restart_request),
        .loss            (loss),
        .state           (state),
        .failure         (failure),
        .locked          (locked),
        .band            (band),
        .pre_cur         (pre_cur),
        .pre_cap         (pre_cap),
        .pump_trim       (pump_trim),
        .samp_trim       (samp_trim),
        .count_low       (count_low),
        .count_high      (count_high),
        .fb_count        (fb_count),
        .mon_count       (mon_count)
    );

endmodule
