// Bandwidth trim

`default_nettype none

module sdpll_bandwidth_trim #(
    parameter logic [3:0] CP1_NOMINAL = 4'd4,
    parameter logic [3:0] CP2_NOMINAL = 4'd14,
    parameter int CYCLES = 64
) (
    input  wire logic         clk,
    input  wire logic         rst_n,
    input  wire logic         active,
    input  wire logic [3:0]   band,
    input  wire logic [5:0]   position,
    input  wire logic [127:0] table_codes,
    input  wire logic         override,
    input  wire logic [3:0]   override_cp1,
    input  wire logic [3:0]   override_cp2,
    output logic      [3:0]   cp1_trim,
    output logic      [3:0]   cp2_trim,
    output logic      [5:0]   settled_position,
    output logic              done
);

    logic [6:0] cycle;
    logic [7:0] entry;

    // Look up the band's cp1 and cp2 codes
    assign entry = table_codes[8 * band +: 8];

    // Read the settled position and the codes at the end of the interval
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle            <= '0;
            cp1_trim         <= CP1_NOMINAL;
            cp2_trim         <= CP2_NOMINAL;
            settled_position <= 6'd16;
            done             <= 1'b0;
        end else if (!active) begin
            cycle <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            cycle <= cycle + 1'b1;
            if (cycle == 7'(CYCLES - 1)) begin
                settled_position <= position;
                cp1_trim         <= override ? override_cp1 : entry[3:0];
                cp2_trim         <= override ? override_cp2 : entry[7:4];
                done             <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
