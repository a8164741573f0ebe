// ----------------------------------------------------------------------------
// cqc_trim_select.sv   Pump trim from the gain check's counts
// ----------------------------------------------------------------------------
module cqc_trim_select (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    output logic        done,
    output logic        ok,
    output logic [3:0]  trim
);

    // round(256 * r[k]) of the pump trim table
    function automatic logic [8:0] ratio(input logic [3:0] code);
        case (code)
            4'd0:    return 9'd167;
            4'd1:    return 9'd178;
            4'd2:    return 9'd189;
            4'd3:    return 9'd200;
            4'd4:    return 9'd213;
            4'd5:    return 9'd228;
            4'd6:    return 9'd242;
            4'd7:    return 9'd256;
            4'd8:    return 9'd273;
            4'd9:    return 9'd291;
            4'd10:   return 9'd309;
            4'd11:   return 9'd328;
            4'd12:   return 9'd341;
            4'd13:   return 9'd364;
            4'd14:   return 9'd387;
            default: return 9'd410;
        endcase
    endfunction

    // 256 * D0, with D0 = 105 (N = 8) and 70 (N = 12)
    localparam logic [22:0] TARGET_384 = 23'd26880;
    localparam logic [22:0] TARGET_576 = 23'd17920;

    logic               busy;
    logic               finish;
    logic [3:0]         index;
    logic signed [12:0] difference;
    logic [22:0]        target;
    logic [22:0]        product;
    logic [22:0]        error;
    logic [22:0]        best_error;
    logic [3:0]         best_index;
    logic               search_clk;

    assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign target     = mode ? TARGET_576 : TARGET_384;
    assign product    = 23'(ratio(index)) * 23'(difference[11:0]);
    assign error      = product > target ? product - target : target - product;

    // ------------------------------------------------------------------------
    // One code a cycle, ties to the lower code
    // ------------------------------------------------------------------------

    // Idle outside the gain check, so its clock stops
    cqc_clock_gate search_gate (
        .clk       (clk),
        .enable    (start || busy || finish || done),
        .gated_clk (search_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) begin
            busy       <= 1'b0;
            finish     <= 1'b0;
            done       <= 1'b0;
            ok         <= 1'b0;
            trim       <= 4'd7;
            index      <= '0;
            best_error <= '0;
            best_index <= '0;
        end else begin
            done   <= 1'b0;
            finish <= 1'b0;
            if (start) begin
                if (difference <= 0) begin
                    done <= 1'b1;
                    ok   <= 1'b0;
                end else begin
                    busy       <= 1'b1;
                    index      <= '0;
                    best_error <= '1;
                end
            end else if (busy) begin
                if (error < best_error) begin
                    best_error <= error;
                    best_index <= index;
                end
                index <= index + 1'b1;
                if (index == 4'd15) begin
                    busy   <= 1'b0;
                    finish <= 1'b1;
                end
            end else if (finish) begin
                done <= 1'b1;
                trim <= best_index;
                ok   <= !((best_index == 4'd0 || best_index == 4'd15) && best_error > target / 16);
            end
        end

endmodule
