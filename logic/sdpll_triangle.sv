// Spread triangle generator

`default_nettype none

module sdpll_triangle (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        enable,
    input  wire logic        halt,
    input  wire logic [23:0] frac_min,
    input  wire logic [23:0] frac_step,
    output logic      [23:0] frac,
    output logic             running
);

    localparam logic [23:0] TOP    = 24'hFFFFFF;
    localparam logic [12:0] HALF   = 13'd4000;
    localparam logic [12:0] PERIOD = 13'd8000;

    logic [12:0] count;
    logic [23:0] bottom;
    logic [23:0] step;

    logic [23:0] down;
    logic [23:0] up;
    logic        borrow;
    logic        overflow;
    logic [23:0] next;

    // Step toward the current end and clamp there
    assign {borrow, down} = {1'b0, frac} - {1'b0, step};
    assign {overflow, up} = {1'b0, frac} + {1'b0, step};

    always_comb begin
        if (count < HALF)
            next = (borrow || down < bottom) ? bottom : down;
        else
            next = overflow ? TOP : up;
    end

    // New settings are taken only at the top, so a period never changes shape
    // part way and always ends back at the top. A halt skips the rest of the period.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac    <= TOP;
            count   <= '0;
            bottom  <= '0;
            step    <= '0;
            running <= 1'b0;
        end else if (!running || halt) begin
            frac    <= TOP;
            count   <= '0;
            bottom  <= frac_min;
            step    <= frac_step;
            running <= enable && !halt;
        end else begin
            frac <= next;

            // Finish the period before stopping
            if (count == PERIOD - 13'd1) begin
                count   <= '0;
                bottom  <= frac_min;
                step    <= frac_step;
                running <= enable;
            end else begin
                count <= count + 13'd1;
            end
        end
    end

endmodule

`default_nettype wire
