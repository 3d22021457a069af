`timescale 1ns / 1ps

module trim_sar_tb;

    // TIMING
    localparam time PERIOD = 31250;        // 32 kHz
    localparam int SYNC_CYCLES = 2;
    localparam int SETTLE_CYCLES = 24;
    localparam int SEARCH_CYCLES = 57;
    localparam int DONE_LIMIT = 64;
    localparam int HOLD_CYCLES = 16;
    localparam int WINDOW = DONE_LIMIT + HOLD_CYCLES;
    localparam int IDLE_CYCLES = 6;

    // CURRENTS
    localparam real IB = 10e-9;
    localparam real ENVELOPE = 20e-9;

    // BENCH SIGNALS
    logic clk = 1'b0;
    logic rst_n;
    logic trim_en = 1'b0;
    logic test_tie = 1'b0;
    logic data;
    logic [4:0] d;
    logic tie;
    logic hyst_en;
    logic trim_done;
    real ienv = ENVELOPE;
    real itest = 0.0;
    real isum;

    always #(PERIOD / 2) clk = ~clk;

    trim_sar search (
        .clk      (clk),
        .rst_n    (rst_n),
        .trim_en  (trim_en),
        .test_tie (test_tie),
        .data     (data),
        .d        (d),
        .tie      (tie),
        .hyst_en  (hyst_en),
        .trim_done(trim_done)
    );

    slicer_model slicer (
        .ienv   (ienv),
        .itest  (itest),
        .d      (d),
        .tie    (tie),
        .hyst_en(hyst_en),
        .data   (data),
        .isum   (isum)
    );

    // REFERENCE SLICER
    // A second model, held tied with hysteresis off as in a trial, gives the best code by
    // stepping every code and reading isum.
    logic [4:0] reference_d = 5'b0;
    logic reference_data;
    real reference_isum;

    slicer_model reference (
        .ienv   (ienv),
        .itest  (itest),
        .d      (reference_d),
        .tie    (1'b1),
        .hyst_en(1'b0),
        .data   (reference_data),
        .isum   (reference_isum)
    );

    // CODES
    // d is offset binary with d[4] inverted, so mid-scale (code 16) is d = 0.
    function automatic int code_of(input logic [4:0] value);
        return {~value[4], value[3:0]};
    endfunction

    function automatic logic [4:0] drive_of(input int code);
        logic [4:0] bits;
        bits = 5'(code);
        return {~bits[4], bits[3:0]};
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic find_best(output int best);
        real residual;

        best = -1;
        residual = 1.0;
        for (int code = 0; code < 32; code++) begin
            reference_d = drive_of(code);
            #(PERIOD);
            if (magnitude(reference_isum) < residual) begin
                residual = magnitude(reference_isum);
                best = code;
            end
        end
    endtask

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic bit at_reset();
        return d === 5'b0 && tie === 1'b0 && hyst_en === 1'b0 && trim_done === 1'b0;
    endfunction

    function automatic string outputs();
        return $sformatf("d %b tie %b hyst_en %b trim_done %b", d, tie, hyst_en, trim_done);
    endfunction

    // SAMPLES
    // Sample 0 is taken as trim_en rises on a falling clock edge, sample k on the falling edge
    // after rising edge k.
    logic [4:0] d_at [0:WINDOW];
    logic tie_at [0:WINDOW];
    logic hyst_at [0:WINDOW];
    logic done_at [0:WINDOW];

    task automatic sample(input int k);
        d_at[k] = d;
        tie_at[k] = tie;
        hyst_at[k] = hyst_en;
        done_at[k] = trim_done;
    endtask

    task automatic enable_and_observe();
        @(negedge clk);
        sample(0);
        trim_en = 1'b1;
        for (int k = 1; k <= WINDOW; k++) begin
            @(negedge clk);
            sample(k);
        end
        trim_en = 1'b0;
    endtask

    // SEARCH CHECKS
    task automatic analyse(input string name, input int best, input logic test_level);
        int done_edge;
        int final_code;
        bit tied;
        bit hysteresis_off;
        bit done_low;
        bit held;
        bit done_held;
        bit hysteresis_on;
        bit tie_level;
        int last;
        string missing;

        done_edge = -1;
        for (int k = 1; k <= WINDOW; k++)
            if (done_edge < 0 && done_at[k] === 1'b1 && done_at[k - 1] !== 1'b1)
                done_edge = k;

        check({name, ".done_in_64"}, done_edge > 0 && done_edge <= DONE_LIMIT,
              done_edge > 0 ? $sformatf("trim_done at cycle %0d", done_edge)
                            : $sformatf("no trim_done within %0d cycles", WINDOW));

        if (test_level)
            check({name, ".settle_skipped"}, done_edge > 0 && done_edge <= SEARCH_CYCLES - SETTLE_CYCLES,
                  $sformatf("trim_done at cycle %0d with test_tie high", done_edge));
        else
            check({name, ".settle_wait"}, done_edge >= SEARCH_CYCLES,
                  $sformatf("trim_done at cycle %0d", done_edge));

        last = done_edge > 0 ? done_edge - 1 : DONE_LIMIT;
        tied = 1'b1;
        hysteresis_off = 1'b1;
        done_low = 1'b1;
        for (int k = SYNC_CYCLES + 1; k <= last; k++) begin
            tied &= tie_at[k] === 1'b1;
            hysteresis_off &= hyst_at[k] === 1'b0;
            done_low &= done_at[k] === 1'b0;
        end
        check({name, ".tie_in_search"}, tied, "tie not high during the search");
        check({name, ".hyst_off_in_search"}, hysteresis_off, "hyst_en not low during the search");
        check({name, ".done_low_in_search"}, done_low, "trim_done not low during the search");

        missing = "no trim_done to check after";
        if (done_edge > 0) begin
            final_code = code_of(d_at[done_edge]);
            held = 1'b1;
            done_held = 1'b1;
            hysteresis_on = 1'b1;
            tie_level = 1'b1;
            for (int k = done_edge; k <= done_edge + HOLD_CYCLES; k++) begin
                held &= d_at[k] === d_at[done_edge];
                done_held &= done_at[k] === 1'b1;
                hysteresis_on &= hyst_at[k] === 1'b1;
                tie_level &= tie_at[k] === test_level;
            end
            check({name, ".code_within_lsb"}, best >= 0 && final_code >= best - 1 && final_code <= best + 1,
                  $sformatf("final code %0d, best code %0d", final_code, best));
            check({name, ".code_held"}, held, $sformatf("d %b at done, moved within %0d cycles", d_at[done_edge], HOLD_CYCLES));
            check({name, ".done_held"}, done_held, "trim_done fell after done");
            check({name, ".hyst_after_done"}, hysteresis_on, "hyst_en not high after done");
            check({name, ".tie_after_done"}, tie_level, $sformatf("tie not at test_tie (%b) after done", test_level));
            $display("%s: best code %0d, final code %0d, trim_done at cycle %0d", name, best, final_code, done_edge);
        end else begin
            check({name, ".code_within_lsb"}, 1'b0, missing);
            check({name, ".code_held"}, 1'b0, missing);
            check({name, ".done_held"}, 1'b0, missing);
            check({name, ".hyst_after_done"}, 1'b0, missing);
            check({name, ".tie_after_done"}, 1'b0, missing);
            $display("%s: best code %0d, no trim_done", name, best);
        end
    endtask

    // CASES
    task automatic run_offset(input string name, input real offset_pct, input logic test_level);
        int best;

        itest = offset_pct / 100.0 * IB;
        test_tie = test_level;
        find_best(best);
        enable_and_observe();
        analyse(name, best, test_level);
    endtask

    task automatic run_restart(input string name, input real offset_pct);
        int best;
        logic [4:0] partial;

        itest = offset_pct / 100.0 * IB;
        find_best(best);

        // second edge at cycle 41, in the trial of bit 2
        @(negedge clk);
        trim_en = 1'b1;
        repeat (36) @(negedge clk);
        trim_en = 1'b0;
        repeat (4) @(negedge clk);
        partial = d;

        enable_and_observe();
        check({name, ".from_mid_scale"}, partial !== 5'b0 && d_at[SYNC_CYCLES + 1] === 5'b0,
              $sformatf("d %b before the second enable, %b after it", partial, d_at[SYNC_CYCLES + 1]));
        analyse(name, best, 1'b0);
    endtask

    // RESET AND RELEASE
    // Asserts rst_n between clock edges, then checks the reset state, the hysteresis at the first
    // edge after release and the idle state with the code at mid-scale.
    task automatic reset_and_release(input string name);
        string previous;
        bit held;
        bit idle;
        logic hyst_before;

        previous = outputs();
        rst_n = 1'b0;
        #1;
        check({name, ".reset_async"}, at_reset(), {"from ", previous, " to ", outputs()});

        trim_en = 1'b0;
        held = 1'b1;
        repeat (2) begin
            @(negedge clk);
            held &= at_reset();
        end
        check({name, ".reset_held"}, held, outputs());

        rst_n = 1'b1;
        hyst_before = hyst_en;
        @(negedge clk);
        check({name, ".hyst_first_edge"}, hyst_before === 1'b0 && hyst_en === 1'b1,
              $sformatf("hyst_en %b before the first edge, %b after it", hyst_before, hyst_en));

        idle = 1'b1;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            idle &= hyst_en === 1'b1 && tie === 1'b0 && trim_done === 1'b0 && d === 5'b0;
        end
        check({name, ".idle"}, idle, outputs());
    endtask

    task automatic run_reset(input string name, input real offset_pct);
        int best;
        string previous;

        itest = offset_pct / 100.0 * IB;
        find_best(best);

        // reset between two clock edges in the middle of the search
        @(negedge clk);
        trim_en = 1'b1;
        repeat (44) @(negedge clk);
        #(PERIOD / 4);
        reset_and_release(name);

        enable_and_observe();
        analyse({name, ".search"}, best, 1'b0);

        // reset again with the code held after done
        #(PERIOD / 4);
        previous = outputs();
        rst_n = 1'b0;
        #1;
        check({name, ".reset_after_done"}, at_reset() && previous != outputs(), {"from ", previous, " to ", outputs()});
        @(negedge clk);
        rst_n = 1'b1;
        repeat (IDLE_CYCLES) @(negedge clk);
    endtask

    // SEQUENCE
    initial begin
        // power-on reset, asserted before the first clock edge
        #1;
        reset_and_release("power_on");

        // offsets across the trim range, its ends and past them
        run_offset("offset_m30", -30.0, 1'b0);
        run_offset("offset_m25", -25.0, 1'b0);
        run_offset("offset_m20", -20.0, 1'b0);
        run_offset("offset_m13", -13.0, 1'b0);
        run_offset("offset_m6", -6.0, 1'b0);
        run_offset("offset_0", 0.0, 1'b0);
        run_offset("offset_p3", 3.0, 1'b0);
        run_offset("offset_p9", 9.0, 1'b0);
        run_offset("offset_p16", 16.0, 1'b0);
        run_offset("offset_p20", 20.0, 1'b0);
        run_offset("offset_p25", 25.0, 1'b0);
        run_offset("offset_p30", 30.0, 1'b0);

        // test_tie holds the tie outside the search and skips the settling wait
        test_tie = 1'b1;
        repeat (IDLE_CYCLES) @(negedge clk);
        check("test_tie.idle", tie === 1'b1 && hyst_en === 1'b1, outputs());
        run_offset("test_tie", 7.0, 1'b1);
        test_tie = 1'b0;
        repeat (IDLE_CYCLES) @(negedge clk);
        check("test_tie.released", tie === 1'b0 && hyst_en === 1'b1, outputs());

        run_restart("restart", -9.0);
        run_reset("reset", 12.0);

        $display("trim_sar_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
