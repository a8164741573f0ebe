// ----------------------------------------------------------------------------
// cqc_window.sv   Counting windows of fb and mon edges
// ----------------------------------------------------------------------------
module cqc_window #(
    parameter int WIDTH   = 12,
    parameter int RESTART = 128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] fb_gray,
    input  logic [WIDTH-1:0] mon_gray,
    output logic             boundary,
    output logic             valid,
    output logic             fb_single,
    output logic [WIDTH-1:0] fb_count,
    output logic [WIDTH-1:0] mon_count
);

    logic [WIDTH-1:0] fb_stage;
    logic [WIDTH-1:0] fb_sampled;
    logic [WIDTH-1:0] mon_stage;
    logic [WIDTH-1:0] mon_sampled;
    logic [WIDTH-1:0] fb_snapshot;
    logic [WIDTH-1:0] mon_snapshot;
    logic [WIDTH-1:0] fb_binary;
    logic [WIDTH-1:0] mon_binary;
    logic [WIDTH-1:0] fb_previous;
    logic [7:0]       timer;
    logic             clean;
    logic             mon_clk;
    logic             snapshot_clk;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // ------------------------------------------------------------------------
    // Gray synchronisers
    // ------------------------------------------------------------------------

    // fb is sampled on the falling edge of ref. In lock every fb edge sits
    // within a fraction of a nanosecond of ref's rising edge, so the sample is
    // half a cycle from any fb edge and the fb count is exact.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {fb_sampled, fb_stage} <= '0;
        else        {fb_sampled, fb_stage} <= {fb_stage, fb_gray};

    // mon is read only by the snapshot, so its stages are clocked in the two
    // cycles before it and hold the same value they would hold running free.
    cqc_clock_gate mon_gate (
        .clk       (clk),
        .enable    (timer == 8'hFD || timer == 8'hFE),
        .gated_clk (mon_clk)
    );

    always_ff @(posedge mon_clk or negedge rst_n)
        if (!rst_n) {mon_sampled, mon_stage} <= '0;
        else        {mon_sampled, mon_stage} <= {mon_stage, mon_gray};

    assign fb_binary  = gray_to_binary(fb_sampled);
    assign mon_binary = gray_to_binary(mon_sampled);

    // fb edges between the last two falling edges of ref
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) fb_previous <= '0;
        else        fb_previous <= fb_binary;

    assign fb_single = fb_binary - fb_previous == WIDTH'(1);

    // ------------------------------------------------------------------------
    // Window timer and snapshots
    // ------------------------------------------------------------------------

    // A restart puts the next snapshot RESTART cycles away and marks the
    // window in progress as unclean, so the first counted window starts after
    // the analog core has settled on the new codes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer    <= '0;
            clean    <= 1'b0;
            boundary <= 1'b0;
            valid    <= 1'b0;
        end else if (restart) begin
            timer    <= 8'(RESTART);
            clean    <= 1'b0;
            boundary <= 1'b0;
            valid    <= 1'b0;
        end else begin
            timer    <= timer + 1'b1;
            boundary <= timer == 8'hFF;
            valid    <= timer == 8'hFF && clean;
            if (timer == 8'hFF)
                clean <= 1'b1;
        end

    cqc_clock_gate snapshot_gate (
        .clk       (clk),
        .enable    (timer == 8'hFF),
        .gated_clk (snapshot_clk)
    );

    always_ff @(posedge snapshot_clk or negedge rst_n)
        if (!rst_n) begin
            fb_snapshot  <= '0;
            mon_snapshot <= '0;
            fb_count     <= '0;
            mon_count    <= '0;
        end else if (!restart && timer == 8'hFF) begin
            fb_snapshot  <= fb_binary;
            mon_snapshot <= mon_binary;
            fb_count     <= fb_binary - fb_snapshot;
            mon_count    <= mon_binary - mon_snapshot;
        end

endmodule
