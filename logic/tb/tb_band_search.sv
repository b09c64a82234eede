// Band search testbench

`timescale 1ns / 1ps

module tb_band_search;

    localparam int TIMEOUT = 4000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       active;
    logic [9:0] div_count;
    logic [3:0] band;
    logic       done;
    logic       fail;

    int    counts [0:15];
    int    accumulated = 0;
    int    cycle = 0;
    int    file;
    int    value;
    string path;

    always #2 clk = ~clk;

    sdpll_band_search dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .active      (active),
        .div_count   (div_count),
        .span_counts (8'd18),
        .band        (band),
        .done        (done),
        .fail        (fail)
    );

    // Count div_clk at each band's rate, given in counts over 256 reference cycles
    assign div_count = 10'(accumulated / 256);

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (active)
            accumulated <= accumulated + counts[band];
    end

    // Report every band the search sets, with its reference cycle
    always @(band) begin
        if (active)
            $display("band %0d cycle %0d", band, cycle);
    end

    initial begin
        if (!$value$plusargs("counts=%s", path)) begin
            $display("error: no +counts=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        for (int index = 0; index < 16; index++) begin
            if ($fscanf(file, "%d", value) != 1) begin
                $display("error: %s holds fewer than 16 counts", path);
                $finish;
            end
            counts[index] = value;
        end
        $fclose(file);

        // Start the search with band 8 already set, as PRESET leaves it
        rst_n  = 1'b0;
        active = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        active <= 1'b1;
        $display("band %0d cycle %0d", band, cycle);

        wait (done || cycle > TIMEOUT);
        @(posedge clk);
        if (done)
            $display("done band %0d fail %0d cycle %0d", band, fail, cycle);
        else
            $display("error: no result after %0d cycles", TIMEOUT);
        $finish;
    end

endmodule
