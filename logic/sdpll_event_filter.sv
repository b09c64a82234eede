// Held-event filter

`default_nettype none

module sdpll_event_filter #(
    parameter int WIDTH  = 1,
    parameter int CYCLES = 4
) (
    input  wire logic             clk,
    input  wire logic             rst_n,
    input  wire logic [WIDTH-1:0] d,
    output logic      [WIDTH-1:0] q
);

    localparam int HELD_WIDTH = $clog2(CYCLES);

    for (genvar i = 0; i < WIDTH; i++) begin : bits
        logic [HELD_WIDTH-1:0] held;

        // Count earlier samples in a row, up to one less than needed
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                held <= '0;
            else if (!d[i])
                held <= '0;
            else if (held != HELD_WIDTH'(CYCLES - 1))
                held <= held + 1'b1;
        end

        // Pass the event on its last sample
        assign q[i] = d[i] && held == HELD_WIDTH'(CYCLES - 1);
    end

endmodule

`default_nettype wire
