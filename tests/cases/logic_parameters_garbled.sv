// Garbled parameters

module logic_parameters_garbled #(
    parameter int PRESET_CYCLES = 16 * 40,
    parameter int SETTLE = 64,
    parameter int SETTLE = 32
) ();
endmodule
