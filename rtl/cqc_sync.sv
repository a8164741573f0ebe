// ----------------------------------------------------------------------------
// cqc_sync.sv   Two-flop synchroniser for level inputs
// ----------------------------------------------------------------------------
module cqc_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {out, stage} <= '0;
        else        {out, stage} <= {stage, in};

endmodule
