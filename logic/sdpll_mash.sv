// MASH 1-1 modulator

`default_nettype none

module sdpll_mash (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        enable,
    input  wire logic [23:0] frac,
    output logic      [3:0]  p,
    output logic             ext
);

    logic [23:0] acc1;
    logic [23:0] acc2;
    logic        carry2;

    logic [23:0] acc1_next;
    logic [23:0] acc2_next;
    logic        carry1;
    logic        carry2_next;
    logic [4:0]  modulus;

    // Add both stages and form the modulus
    assign {carry1, acc1_next}      = {1'b0, acc1} + {1'b0, frac};
    assign {carry2_next, acc2_next} = {1'b0, acc2} + {1'b0, acc1_next};
    assign modulus                  = 5'd15 + carry1 + carry2_next - carry2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1   <= '0;
            acc2   <= '0;
            carry2 <= 1'b0;
            p      <= 4'd0;
            ext    <= 1'b0;
        end else if (!enable) begin
            // Hold 16 and clear the state so every start matches the reference
            acc1   <= '0;
            acc2   <= '0;
            carry2 <= 1'b0;
            p      <= 4'd0;
            ext    <= 1'b0;
        end else begin
            acc1   <= acc1_next;
            acc2   <= acc2_next;
            carry2 <= carry2_next;

            // Map 14..17 onto three or four cells
            ext <= ~modulus[4];
            p   <= modulus[4] ? modulus[3:0] : {1'b0, modulus[2:0]};
        end
    end

endmodule

`default_nettype wire
