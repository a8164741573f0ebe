// ----------------------------------------------------------------------------
// cqc_gray_counter.sv   Free-running edge counter with Gray output
// ----------------------------------------------------------------------------
module cqc_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             rst_local_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    // The counted clock stops when the core is powered down, so its reset
    // release waits for the clock's own edges.
    cqc_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_local_n)
    );

    assign next = count + 1'b1;

    // Gray code straight from flops, so one bit moves per edge
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

endmodule
