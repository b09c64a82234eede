// MASH and triangle testbench

`timescale 1ns / 1ps

module tb_mash_triangle;

    localparam logic [23:0] TOP      = 24'hFFFFFF;
    localparam logic [23:0] FRAC_096 = 24'd16106127;  // round(0.96 * 2^24)
    localparam logic [23:0] FRAC_092 = 24'd15435039;  // round(0.92 * 2^24)
    localparam real         FRAC_ONE = 16777216.0;
    localparam int          PERIOD   = 8000;
    localparam int          HALF     = 4000;
    localparam int          STEP_092 = (int'(TOP) - int'(FRAC_092) + HALF / 2) / HALF;

    localparam int MASH_CYCLES   = 4000;
    localparam int DUMP_CYCLES   = 2000;
    localparam int BYPASS_CYCLES = 500;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [23:0] frac_min;
    logic [23:0] frac_step;

    logic        mash_enable;
    logic [23:0] mash_frac;
    logic [3:0]  mash_p;
    logic        mash_ext;

    logic        triangle_enable;
    logic        triangle_halt;
    logic [23:0] triangle_frac;
    logic        triangle_running;

    logic        chain_enable;
    logic        chain_halt;
    logic [23:0] chain_frac;
    logic        chain_running;
    logic [3:0]  chain_p;
    logic        chain_ext;

    int    passed = 0;
    int    failed = 0;
    int    cycles = 0;
    int    unknown_cycles = 0;
    string dump_path = "";

    logic [23:0] wave [0:2*PERIOD];

    always #2 clk = ~clk;

    sdpll_mash mash (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (mash_enable),
        .frac   (mash_frac),
        .p      (mash_p),
        .ext    (mash_ext)
    );

    sdpll_triangle triangle (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (triangle_enable),
        .halt      (triangle_halt),
        .frac_min  (frac_min),
        .frac_step (frac_step),
        .frac      (triangle_frac),
        .running   (triangle_running)
    );

    // Triangle into MASH, bypass on running or halt as at the top level
    sdpll_triangle chain_triangle (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (chain_enable),
        .halt      (chain_halt),
        .frac_min  (frac_min),
        .frac_step (frac_step),
        .frac      (chain_frac),
        .running   (chain_running)
    );

    sdpll_mash chain_mash (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (chain_running && !chain_halt),
        .frac   (chain_frac),
        .p      (chain_p),
        .ext    (chain_ext)
    );

    function automatic int modulus_of(logic [3:0] p, logic ext);
        if (ext)
            return (p <= 4'd7) ? 8 + p : -1;
        return 16 + p;
    endfunction

    // Test each output on its own because Icarus 13 can report a known
    // concatenation as unknown inside a function.
    function automatic bit outputs_unknown();
        return $isunknown(mash_p) || $isunknown(mash_ext)
            || $isunknown(triangle_frac) || $isunknown(triangle_running)
            || $isunknown(chain_frac) || $isunknown(chain_running)
            || $isunknown(chain_p) || $isunknown(chain_ext);
    endfunction

    function automatic bit outputs_idle();
        return mash_p === 4'd0 && mash_ext === 1'b0
            && triangle_frac === TOP && triangle_running === 1'b0
            && chain_frac === TOP && chain_running === 1'b0
            && chain_p === 4'd0 && chain_ext === 1'b0;
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Sample 1 ns after the edge, where the inputs also change
    task automatic tick();
        @(posedge clk);
        #1;
        cycles++;
        if (outputs_unknown())
            unknown_cycles++;
    endtask

    task automatic run_mash(input string name, input logic [23:0] word, input bit dump);
        int  file = 0;
        int  modulus;
        int  total = 0;
        int  lowest = 99;
        int  highest = -99;
        real mean;
        real target;

        // Clear the state with one bypass cycle
        mash_enable = 1'b0;
        mash_frac   = word;
        tick();
        mash_enable = 1'b1;

        if (dump) begin
            file = $fopen(dump_path, "w");
            check({name, " dump"}, file != 0, $sformatf("first %0d cycles to %s", DUMP_CYCLES, dump_path));
        end

        for (int n = 0; n < MASH_CYCLES; n++) begin
            tick();
            modulus = modulus_of(mash_p, mash_ext);
            total  += modulus;
            lowest  = (modulus < lowest) ? modulus : lowest;
            highest = (modulus > highest) ? modulus : highest;
            if (file != 0 && n < DUMP_CYCLES)
                $fdisplay(file, "%0d %0d", mash_p, mash_ext);
        end

        if (file != 0)
            $fclose(file);
        mash_enable = 1'b0;

        mean   = real'(total) / MASH_CYCLES;
        target = 15.0 + real'(word) / FRAC_ONE;
        check({name, " mean"}, mean - target <= 1e-3 && target - mean <= 1e-3,
              $sformatf("mean modulus %.6f against %.6f over %0d cycles", mean, target, MASH_CYCLES));
        check({name, " range"}, lowest >= 14 && highest <= 17,
              $sformatf("moduli %0d to %0d", lowest, highest));
    endtask

    task automatic run_bypass();
        int wrong = 0;

        // Sweep the fraction to show it never reaches the divider
        mash_enable = 1'b0;
        for (int n = 0; n < BYPASS_CYCLES; n++) begin
            mash_frac = mash_frac + 24'd7340033;
            tick();
            if (mash_p !== 4'd0 || mash_ext !== 1'b0)
                wrong++;
        end
        check("mash bypass", wrong == 0,
              $sformatf("%0d of %0d cycles away from 16 (ext 0, p 0)", wrong, BYPASS_CYCLES));
    endtask

    task automatic run_triangle();
        int  top_leaves [2];
        int  bottom_leaves [2];
        int  top_count = 0;
        int  bottom_count = 0;
        int  lowest;
        int  highest;
        int  delta;
        int  hold = 0;
        int  longest_hold = 0;
        int  allowed_hold;
        int  bends = 0;
        int  stopped = 0;
        int  period_cycles;
        bit  falling;
        bit  period_ok;
        bit  stayed_running = 1'b1;
        int  step = STEP_092;
        int  bottom = FRAC_092;

        frac_min        = FRAC_092;
        frac_step       = STEP_092;
        triangle_enable = 1'b1;

        // Start from the top
        for (int n = 0; n < 4 && triangle_running !== 1'b1; n++)
            tick();
        check("triangle start", triangle_running === 1'b1 && triangle_frac === TOP,
              $sformatf("running %b at frac %0d", triangle_running, triangle_frac));

        // Record two periods
        wave[0] = triangle_frac;
        for (int k = 1; k <= 2 * PERIOD; k++) begin
            tick();
            wave[k] = triangle_frac;
            if (triangle_running !== 1'b1)
                stayed_running = 1'b0;
        end

        // Find the turns
        lowest  = wave[0];
        highest = wave[0];
        for (int k = 1; k <= 2 * PERIOD; k++) begin
            lowest  = (wave[k] < lowest) ? wave[k] : lowest;
            highest = (wave[k] > highest) ? wave[k] : highest;
        end
        for (int k = 1; k <= 2 * PERIOD; k++) begin
            if (wave[k - 1] == TOP && wave[k] != TOP) begin
                if (top_count < 2)
                    top_leaves[top_count] = k;
                top_count++;
            end
            if (wave[k - 1] == lowest && wave[k] != lowest) begin
                if (bottom_count < 2)
                    bottom_leaves[bottom_count] = k;
                bottom_count++;
            end
        end

        period_ok = stayed_running && top_count == 2 && bottom_count == 2
                 && top_leaves[1] - top_leaves[0] == PERIOD
                 && bottom_leaves[1] - bottom_leaves[0] == PERIOD
                 && bottom_leaves[0] - top_leaves[0] == HALF;
        check("triangle period", period_ok,
              $sformatf("leaves the top at cycles %0d, %0d and the bottom at %0d, %0d (%0d and %0d times)",
                        top_leaves[0], top_leaves[1], bottom_leaves[0], bottom_leaves[1],
                        top_count, bottom_count));

        check("triangle minimum", lowest >= bottom - step && lowest <= bottom + step,
              $sformatf("minimum %0d against frac_min %0d, step %0d", lowest, bottom, step));

        check("triangle top", highest == TOP && wave[PERIOD] == TOP && wave[2 * PERIOD] == TOP,
              $sformatf("maximum %0d, ends of the periods at %0d and %0d",
                        highest, wave[PERIOD], wave[2 * PERIOD]));

        // Accept a whole step, a part step onto an end or a hold at an end
        for (int k = 1; k <= 2 * PERIOD; k++) begin
            falling = (k - 1) % PERIOD < HALF;
            delta   = int'(wave[k]) - int'(wave[k - 1]);
            if (falling) begin
                if (delta != -step && !(wave[k] == bottom && delta <= 0 && delta > -step))
                    bends++;
            end else begin
                if (delta != step && !(wave[k] == TOP && delta >= 0 && delta < step))
                    bends++;
            end
            hold = (delta == 0) ? hold + 1 : 0;
            longest_hold = (hold > longest_hold) ? hold : longest_hold;
        end

        // The rounding of frac_step can leave up to HALF / 2 LSB to clamp at each end
        allowed_hold = HALF / 2 / step + 1;
        check("triangle linear", bends == 0 && longest_hold <= allowed_hold,
              $sformatf("%0d cycles off the ramp, longest hold at an end %0d cycles (at most %0d)",
                        bends, longest_hold, allowed_hold));

        // Stop part way through the third period
        for (int n = 0; n < 3000; n++)
            tick();
        triangle_enable = 1'b0;
        period_cycles = 3000;
        while (triangle_running === 1'b1 && period_cycles < 2 * PERIOD) begin
            tick();
            period_cycles++;
        end
        for (int n = 0; n < 200; n++) begin
            tick();
            if (triangle_running !== 1'b0 || triangle_frac !== TOP)
                stopped++;
        end
        check("triangle stop", period_cycles == PERIOD && triangle_frac === TOP && stopped == 0,
              $sformatf("stopped after %0d cycles of the period, %0d cycles off the top afterwards",
                        period_cycles, stopped));
    endtask

    task automatic run_chain();
        int  wrong = 0;
        int  enabled = 0;
        real total = 0.0;
        real target = 0.0;
        int  modulus;
        bit  was_running;
        logic [23:0] previous_frac;

        // Start with a one-cycle enable, which still runs a whole period
        chain_enable = 1'b1;
        tick();
        chain_enable = 1'b0;
        was_running   = chain_running;
        previous_frac = chain_frac;

        for (int n = 0; n < PERIOD + 200; n++) begin
            tick();
            modulus = modulus_of(chain_p, chain_ext);
            if (was_running) begin
                enabled++;
                total  += modulus;
                target += 15.0 + real'(previous_frac) / FRAC_ONE;
            end else if (modulus != 16) begin
                wrong++;
            end
            was_running   = chain_running;
            previous_frac = chain_frac;
        end

        check("chain bypass", wrong == 0 && enabled == PERIOD,
              $sformatf("modulator ran %0d cycles, %0d bypass cycles away from 16", enabled, wrong));
        check("chain mean", (total - target) / PERIOD <= 1e-3 && (target - total) / PERIOD <= 1e-3,
              $sformatf("mean modulus %.6f against %.6f over the period", total / PERIOD, target / PERIOD));
    endtask

    task automatic run_halt();
        int off_top = 0;
        int off_sixteen = 0;
        int restart_cycles = 0;

        // Halt both triangles part way down their ramp, with enable still set
        triangle_enable = 1'b1;
        chain_enable    = 1'b1;
        for (int n = 0; n < 3000; n++)
            tick();
        triangle_halt = 1'b1;
        chain_halt    = 1'b1;
        tick();
        for (int n = 0; n < 64; n++) begin
            tick();
            if (triangle_running !== 1'b0 || triangle_frac !== TOP)
                off_top++;
            if (chain_running !== 1'b0 || modulus_of(chain_p, chain_ext) != 16)
                off_sixteen++;
        end

        // Release the halt, so the triangle starts again from the top
        triangle_halt = 1'b0;
        chain_halt    = 1'b0;
        while (triangle_running !== 1'b1 && restart_cycles < 4) begin
            tick();
            restart_cycles++;
        end
        check("triangle halt", off_top == 0 && triangle_running === 1'b1 && triangle_frac === TOP,
              $sformatf("%0d cycles off the top while halted, running %b at frac %0d after the release",
                        off_top, triangle_running, triangle_frac));
        check("chain halt", off_sixteen == 0,
              $sformatf("%0d halted cycles away from 16 after the first", off_sixteen));
        triangle_enable = 1'b0;
        chain_enable    = 1'b0;
        for (int n = 0; n < 2 * PERIOD; n++)
            tick();
    endtask

    task automatic run_reset_midway();
        bit known;
        bit idle;

        mash_enable     = 1'b1;
        mash_frac       = FRAC_096;
        triangle_enable = 1'b1;
        chain_enable    = 1'b1;
        for (int n = 0; n < 100; n++)
            tick();

        // Assert reset between edges to test the asynchronous path
        #0.5;
        rst_n = 1'b0;
        #0.5;
        known = !outputs_unknown();
        idle  = outputs_idle();

        mash_enable     = 1'b0;
        triangle_enable = 1'b0;
        chain_enable    = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 10; n++)
            tick();
        check("reset midway", known && idle && outputs_idle(),
              $sformatf("known %b, idle at once %b, idle after release %b", known, idle, outputs_idle()));
    endtask

    initial begin
        bit known;
        bit idle;

        void'($value$plusargs("mash_dump=%s", dump_path));

        // Drive every input before reset
        rst_n           = 1'b1;
        frac_min        = FRAC_092;
        frac_step       = STEP_092;
        mash_enable     = 1'b0;
        mash_frac       = FRAC_096;
        triangle_enable = 1'b0;
        triangle_halt   = 1'b0;
        chain_enable    = 1'b0;
        chain_halt      = 1'b0;

        // Assert reset ahead of the first clock edge
        #1;
        rst_n = 1'b0;
        #0.5;
        known = !outputs_unknown();
        idle  = outputs_idle();
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 10; n++)
            tick();
        check("reset start", known && idle && outputs_idle(),
              $sformatf("known %b, idle before the first edge %b, idle after release %b",
                        known, idle, outputs_idle()));

        run_mash("mash 0.96", FRAC_096, dump_path != "");
        run_bypass();
        run_mash("mash 0.92", FRAC_092, 1'b0);
        run_mash("mash top", TOP, 1'b0);
        run_triangle();
        run_chain();
        run_halt();
        run_reset_midway();

        check("no unknown output", unknown_cycles == 0,
              $sformatf("%0d of %0d sampled cycles had an unknown output", unknown_cycles, cycles));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "testbench failed");
        $finish;
    end

endmodule
