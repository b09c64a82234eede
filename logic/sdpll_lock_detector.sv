// Lock and loss-of-lock detector

`default_nettype none

module sdpll_lock_detector #(
    parameter int COUNT_WIDTH = 10,
    parameter int WINDOW      = 64,
    parameter int WINDOWS     = 4,
    parameter int RUN         = 1024
) (
    input  wire logic                   clk,
    input  wire logic                   rst_n,
    input  wire logic                   enable,
    input  wire logic [COUNT_WIDTH-1:0] div_count,
    input  wire logic                   array_low,
    input  wire logic                   array_high,
    input  wire logic                   ref_lost,
    output logic                        lock,
    output logic                        loss
);

    localparam int RUN_WIDTH = $clog2(RUN + 1);

    logic [5:0]             window_cycle;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   window_end;
    logic                   window_hit;
    logic                   window_miss;
    logic [2:0]             hits;
    logic                   missed_last;

    logic [COUNT_WIDTH-1:0] previous_count;
    logic [COUNT_WIDTH-1:0] step;
    logic signed [3:0]      difference;
    logic signed [3:0]      difference_next;
    logic [RUN_WIDTH-1:0]   run;

    logic                   slipped;
    logic                   qualified;
    logic                   event_window;
    logic                   event_array;

    // Count div_clk edges over each window
    assign window_end   = window_cycle == 6'(WINDOW - 1);
    assign window_count = div_count - window_start;
    assign window_hit   = window_count >= COUNT_WIDTH'(WINDOW - 1) && window_count <= COUNT_WIDTH'(WINDOW + 1);
    assign window_miss  = !window_hit;

    // Follow the running difference of div_clk and ref_clk edges
    assign step            = div_count - previous_count;
    assign difference_next = (step > COUNT_WIDTH'(3)) ? 4'sd7 : difference + $signed({1'b0, step[2:0]}) - 4'sd1;
    assign slipped         = difference_next > 4'sd1 || difference_next < -4'sd1;

    assign qualified    = hits == 3'(WINDOWS) && run == RUN_WIDTH'(RUN);
    assign event_window = window_end && window_miss && missed_last;
    assign event_array  = array_low || array_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_cycle   <= '0;
            window_start   <= '0;
            hits           <= '0;
            missed_last    <= 1'b0;
            previous_count <= '0;
            difference     <= '0;
            run            <= '0;
            lock           <= 1'b0;
            loss           <= 1'b0;
        end else if (!enable) begin
            window_cycle   <= '0;
            window_start   <= div_count;
            hits           <= '0;
            missed_last    <= 1'b0;
            previous_count <= div_count;
            difference     <= '0;
            run            <= '0;
            lock           <= 1'b0;
            loss           <= 1'b0;
        end else begin
            previous_count <= div_count;
            loss           <= 1'b0;

            // Close a window
            window_cycle <= window_end ? '0 : window_cycle + 1'b1;
            if (window_end) begin
                window_start <= div_count;
                missed_last  <= window_miss;
                if (window_hit)
                    hits <= (hits == 3'(WINDOWS)) ? hits : hits + 1'b1;
                else
                    hits <= '0;
            end

            // Restart the run whenever the difference leaves +-1
            if (slipped) begin
                difference <= '0;
                run        <= '0;
            end else begin
                difference <= difference_next;
                if (run != RUN_WIDTH'(RUN))
                    run <= run + 1'b1;
            end

            // Qualify lock, and drop it on any loss event. The difference restarts from
            // the sample that grants lock, because a run that began while the loop was
            // still pulling in can carry an offset of one, which jitter around the edge
            // would later take to 2.
            if (lock && (event_window || slipped || event_array || ref_lost)) begin
                lock         <= 1'b0;
                loss         <= 1'b1;
                hits         <= '0;
                run          <= '0;
                difference   <= '0;
            end else if (!lock && qualified && !event_array && !ref_lost) begin
                lock       <= 1'b1;
                difference <= '0;
            end
        end
    end

endmodule

`default_nettype wire
