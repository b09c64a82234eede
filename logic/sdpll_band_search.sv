// Coarse band search

`default_nettype none

module sdpll_band_search #(
    parameter int COUNT_WIDTH = 10,
    parameter int SETTLE      = 64,
    parameter int MEASURE     = 256
) (
    input  wire logic                   clk,
    input  wire logic                   rst_n,
    input  wire logic                   active,
    input  wire logic [COUNT_WIDTH-1:0] div_count,
    input  wire logic [7:0]             span_counts,
    output logic      [3:0]             band,
    output logic                        done,
    output logic                        fail
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        NEIGHBOUR,
        FINISHED
    } phase_t;

    localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(MEASURE);

    phase_t                 phase;
    logic [8:0]             cycle;
    logic [1:0]             bit_index;
    logic                   approximating;
    logic [3:0]             result;
    logic [COUNT_WIDTH-1:0] start_count;
    logic [COUNT_WIDTH-1:0] measured;
    logic [COUNT_WIDTH-1:0] lower_count;
    logic [COUNT_WIDTH-1:0] upper_count;
    logic                   lower_valid;
    logic                   upper_valid;

    logic [COUNT_WIDTH-1:0] lower_miss;
    logic [COUNT_WIDTH-1:0] upper_miss;
    logic                   take_upper;
    logic [COUNT_WIDTH-1:0] final_miss;
    logic [13:0]            miss_scaled;
    logic [13:0]            allowed;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // Pick the band nearer to the target and judge its miss
    assign measured    = div_count - start_count;
    assign lower_miss  = distance(lower_count);
    assign upper_miss  = distance(upper_count);
    assign take_upper  = upper_valid && (!lower_valid || upper_miss < lower_miss);
    assign final_miss  = take_upper ? upper_miss : lower_miss;
    assign miss_scaled = {final_miss, 3'b000};
    assign allowed     = 14'(3 * span_counts) + 14'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            cycle         <= '0;
            bit_index     <= '0;
            approximating <= 1'b0;
            result        <= '0;
            band          <= 4'd8;
            start_count   <= '0;
            lower_count   <= '0;
            upper_count   <= '0;
            lower_valid   <= 1'b0;
            upper_valid   <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (!active) begin
            phase <= IDLE;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else begin
            case (phase)
                // Try the MSB first
                IDLE: if (!done) begin
                    bit_index     <= 2'd3;
                    approximating <= 1'b1;
                    result        <= '0;
                    band          <= 4'b1000;
                    lower_valid   <= 1'b0;
                    upper_valid   <= 1'b0;
                    cycle         <= '0;
                    phase         <= SETTLING;
                end

                SETTLING: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == 9'(SETTLE - 1)) begin
                        cycle       <= '0;
                        start_count <= div_count;
                        phase       <= COUNTING;
                    end
                end

                COUNTING: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == 9'(MEASURE - 1)) begin
                        cycle <= '0;
                        phase <= NEIGHBOUR;

                        // Keep the trial bit when the ring is at or below the target
                        if (approximating) begin
                            if (measured <= TARGET) begin
                                result      <= band;
                                lower_count <= measured;
                                lower_valid <= 1'b1;
                            end else begin
                                upper_count <= measured;
                                upper_valid <= bit_index == 2'd0;
                            end
                            if (bit_index != 2'd0) begin
                                band      <= ((measured <= TARGET) ? band : result) | (4'b0001 << (bit_index - 1'b1));
                                bit_index <= bit_index - 1'b1;
                                phase     <= SETTLING;
                            end
                        end else if (band == result) begin
                            lower_count <= measured;
                            lower_valid <= 1'b1;
                            phase       <= FINISHED;
                        end else begin
                            upper_count <= measured;
                            upper_valid <= 1'b1;
                            phase       <= FINISHED;
                        end
                    end
                end

                // Measure whichever neighbour has no count yet
                NEIGHBOUR: begin
                    approximating <= 1'b0;
                    if (!lower_valid) begin
                        band  <= result;
                        phase <= SETTLING;
                    end else if (!upper_valid && result != 4'd15) begin
                        band  <= result + 1'b1;
                        phase <= SETTLING;
                    end else begin
                        phase <= FINISHED;
                    end
                end

                FINISHED: if (!done) begin
                    band <= take_upper ? result + 1'b1 : result;
                    done <= 1'b1;
                    fail <= miss_scaled > allowed;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
