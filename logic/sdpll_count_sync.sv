// div_clk edge count into ref_clk

`default_nettype none

module sdpll_count_sync #(
    parameter int WIDTH = 10
) (
    input  wire logic             div_clk,
    input  wire logic             div_rst_n,
    input  wire logic             ref_clk,
    input  wire logic             ref_rst_n,
    output logic      [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary_next;

    // Count in div_clk and register the Gray code
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Cross with two stages
    sdpll_sync #(.WIDTH(WIDTH)) gray_crossing (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    // Convert back to binary
    function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    assign count = binary_of(gray_sync);

endmodule

`default_nettype wire
