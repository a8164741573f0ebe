// ----------------------------------------------------------------------------
// cqc_clock_gate.sv   Latch-based clock gate for idle register groups
// ----------------------------------------------------------------------------
module cqc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    // The kit's integrated gate, placed by hand because the platform keeps
    // it out of mapping and sizing
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic latched;

    always_latch
        if (!clk) latched = enable;

    assign gated_clk = clk && latched;
`endif

endmodule
