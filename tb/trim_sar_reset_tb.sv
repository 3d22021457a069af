`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam time PERIOD = 31250;        // 32 kHz
    localparam int RESET_CYCLES = 2;
    localparam int RUN_CYCLES = 70;        // past a whole search
    localparam int OUTPUTS = 8;

    logic clk;
    logic rst_n;
    logic trim_en;
    logic test_tie;
    logic data;
    wire [4:0] d;
    wire tie;
    wire hyst_en;
    wire trim_done;
    wire [OUTPUTS - 1:0] pins = {d, tie, hyst_en, trim_done};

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

    // OUTPUT NAMES
    function automatic string pin_name(input int index);
        case (index)
            0: return "trim_done";
            1: return "hyst_en";
            2: return "tie";
            default: return $sformatf("d[%0d]", index - 3);
        endcase
    endfunction

    // CHECKS
    // Every output bit counts once for each case in which it is ever unknown or floating.
    int samples = 0;
    int unknown_outputs = 0;
    logic [OUTPUTS - 1:0] seen;

    task automatic inspect();
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if (pins[index] === 1'bx || pins[index] === 1'bz)
                seen[index] = 1'b1;
    endtask

    task automatic report(input string name);
        for (int index = 0; index < OUTPUTS; index++)
            if (seen[index]) begin
                unknown_outputs++;
                $display("UNKNOWN %s.%s", name, pin_name(index));
            end
    endtask

    task automatic cycle();
        #(PERIOD / 2 - 1) clk = 1'b1;
        #1 inspect();
        #(PERIOD / 2 - 1) clk = 1'b0;
        #1 inspect();
    endtask

    // CASES
    // Every input, the clock and rst_n included, starts unknown. The clock starts inside the
    // reset, and the inputs take their levels just before it is released.
    task automatic run_case(input logic [2:0] levels);
        string name;

        name = $sformatf("levels_%b", levels);
        seen = '0;
        {clk, rst_n, trim_en, test_tie, data} = 'x;
        #(PERIOD);

        rst_n = 1'b0;
        #1;
        inspect();
        #(PERIOD / 4);
        clk = 1'b0;
        repeat (RESET_CYCLES) cycle();

        {trim_en, test_tie, data} = levels;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1 inspect();
        repeat (RUN_CYCLES) cycle();

        report(name);
    endtask

    initial begin
        for (int levels = 0; levels < 8; levels++)
            run_case(3'(levels));
        $display("trim_sar_reset_tb: %0d samples, %0d unknown", samples, unknown_outputs);
        $finish;
    end

endmodule
