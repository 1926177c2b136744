// Feedback edge counter and its crossing into the clk_cfg domain.
// The counter runs in the fb domain (up to 180 MHz during the band search) and is
// kept as a registered Gray code, so a clk_cfg sample taken while it moves is off by
// at most one count. Two clk_cfg flops take the code across and it is turned back
// into binary there. Users only take differences of the result, so it never needs a
// known phase against clk_cfg.
module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             clk,
    input  logic             rst_n,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);
    logic             fb_reset_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    // fb domain
    reset_sync fb_reset (
        .clk    (fb),
        .rst_n  (rst_n),
        .reset_n(fb_reset_n)
    );

    always_ff @(posedge fb or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // clk_cfg domain
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= gray_to_binary(gray_sync);
        end
    end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
        return value;
    endfunction
endmodule
