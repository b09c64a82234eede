// Reference watchdog

`default_nettype none

module sdpll_ref_watchdog #(
    parameter int CYCLES = 8
) (
    input  wire logic div_clk,
    input  wire logic div_rst_n,
    input  wire logic ref_toggle,
    input  wire logic acknowledge,
    output logic      lost
);

    logic       toggle_sync;
    logic       toggle_seen;
    logic       acknowledge_sync;
    logic [3:0] quiet;
    logic       timeout;

    sdpll_sync #(.WIDTH(2)) crossing (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     ({ref_toggle, acknowledge}),
        .q     ({toggle_sync, acknowledge_sync})
    );

    // Count div_clk cycles without a reference toggle
    assign timeout = quiet == 4'(CYCLES - 1) && toggle_sync == toggle_seen;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_seen <= 1'b0;
            quiet       <= '0;
        end else begin
            toggle_seen <= toggle_sync;
            if (toggle_sync != toggle_seen)
                quiet <= '0;
            else if (quiet != 4'(CYCLES))
                quiet <= quiet + 1'b1;
        end
    end

    // Hold the event until ref_clk has seen it and runs again, because the
    // stopped ref_clk domain cannot clear lock by itself.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            lost <= 1'b0;
        else if (timeout)
            lost <= 1'b1;
        else if (acknowledge_sync && quiet == '0)
            lost <= 1'b0;
    end

endmodule

`default_nettype wire
