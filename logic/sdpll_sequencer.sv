// Start-up sequencer

`default_nettype none

module sdpll_sequencer #(
    parameter logic [3:0] CP1_NOMINAL = 4'd4,
    parameter logic [3:0] CP2_NOMINAL = 4'd14,
    // 2.56 us, so the bias's filtered core line settles from power-up with the bypass closed
    parameter int PRESET_CYCLES  = 640,
    parameter int ACQUIRE_CYCLES = 4096
) (
    input  wire logic       clk,
    input  wire logic       rst_n,

    input  wire logic       enable,
    input  wire logic       auto_restart,
    input  wire logic       band_override,
    input  wire logic [3:0] override_band,

    input  wire logic       search_done,
    input  wire logic       search_fail,
    input  wire logic [3:0] search_band,
    input  wire logic       lock,
    input  wire logic       loss,
    input  wire logic       array_empty,
    input  wire logic       array_full,
    input  wire logic       trim_done,
    input  wire logic [3:0] trim_cp1,
    input  wire logic [3:0] trim_cp2,

    output logic      [2:0] state,
    output logic      [3:0] band,
    output logic      [3:0] cp1_trim,
    output logic      [3:0] cp2_trim,
    output logic            preset,
    output logic            en,
    output logic            search_active,
    output logic            lock_active,
    output logic            trim_active,
    output logic            cal_fail,
    output logic            lost
);

    localparam logic [2:0] PRESET  = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;
    localparam logic [2:0] FAIL    = 3'd5;

    logic [12:0] cycle;
    logic        enable_last;
    logic        enable_rise;

    assign enable_rise = enable && !enable_last;

    // Drive the loop from the state
    assign preset        = state == PRESET || state == SEARCH || state == FAIL;
    assign en            = state == ACQUIRE || state == TRIM || state == LOCKED;
    assign search_active = state == SEARCH;
    assign lock_active   = en;
    assign trim_active   = state == TRIM;
    assign cal_fail      = state == FAIL;
    assign cp1_trim      = (state == LOCKED) ? trim_cp1 : CP1_NOMINAL;
    assign cp2_trim      = (state == LOCKED) ? trim_cp2 : CP2_NOMINAL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= PRESET;
            band        <= 4'd8;
            cycle       <= '0;
            enable_last <= 1'b0;
            lost        <= 1'b0;
        end else begin
            enable_last <= enable;
            cycle       <= cycle + 1'b1;

            case (state)
                PRESET: begin
                    band <= 4'd8;
                    if (!enable || enable_rise) begin
                        cycle <= '0;
                    end else if (cycle == 13'(PRESET_CYCLES - 1)) begin
                        cycle <= '0;
                        if (band_override) begin
                            band  <= override_band;
                            state <= ACQUIRE;
                        end else begin
                            state <= SEARCH;
                        end
                    end
                    if (enable_rise)
                        lost <= 1'b0;
                end

                SEARCH: begin
                    band  <= search_band;
                    cycle <= '0;
                    if (!enable)
                        state <= PRESET;
                    else if (search_done)
                        state <= search_fail ? FAIL : ACQUIRE;
                end

                // Fail when lock never comes or the array runs out at either end
                ACQUIRE: begin
                    if (!enable) begin
                        state <= PRESET;
                    end else if (lock) begin
                        cycle <= '0;
                        state <= TRIM;
                    end else if (cycle == 13'(ACQUIRE_CYCLES - 1) || array_empty || array_full) begin
                        state <= FAIL;
                    end
                end

                TRIM: begin
                    if (!enable || (loss && auto_restart))
                        state <= PRESET;
                    else if (trim_done)
                        state <= LOCKED;
                    if (loss)
                        lost <= 1'b1;
                end

                // Restart on a loss of lock, or only flag it
                LOCKED: begin
                    cycle <= '0;
                    if (!enable)
                        state <= PRESET;
                    else if (loss && auto_restart)
                        state <= PRESET;
                    if (loss)
                        lost <= 1'b1;
                end

                // Hold the band until reset or a new enable
                FAIL: begin
                    cycle <= '0;
                    if (enable_rise) begin
                        lost  <= 1'b0;
                        state <= PRESET;
                    end
                end

                default: state <= PRESET;
            endcase
        end
    end

endmodule

`default_nettype wire
