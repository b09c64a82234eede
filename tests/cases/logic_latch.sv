// Latch inferred from an incomplete assignment

`default_nettype none

module logic_latch (
    input  wire logic gate,
    input  wire logic d,
    output logic      q
);

    always_comb begin
        if (gate)
            q = d;
    end

endmodule

`default_nettype wire
