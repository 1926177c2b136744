// Two-flop synchronizer for a level from another clock domain or from the analog blocks
module sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic reset_n,
    input  logic in,
    output logic out
);
    logic meta;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            meta <= RESET_VALUE;
            out  <= RESET_VALUE;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end
endmodule
