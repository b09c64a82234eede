// Quasi-static bus synchroniser

`default_nettype none

module sdpll_bus_sync #(
    parameter int               WIDTH = 24,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  wire logic             clk,
    input  wire logic             rst_n,
    input  wire logic [WIDTH-1:0] d,
    output logic      [WIDTH-1:0] q
);

    logic [WIDTH-1:0] stage;
    logic [WIDTH-1:0] settled;

    // Take the word only after it has held for two edges. The bits of one
    // write can resolve on different edges, so a mixed word lasts at most
    // one edge and never passes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage   <= RESET_VALUE;
            settled <= RESET_VALUE;
            q       <= RESET_VALUE;
        end else begin
            stage   <= d;
            settled <= stage;
            if (settled == stage)
                q <= settled;
        end
    end

endmodule

`default_nettype wire
