// Truncated module

`default_nettype none

module logic_garbled (
    input  wire logic clk,
    output logic      q
);

    always_ff @(posedge clk begin
        q <= ~q
