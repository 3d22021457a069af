// Bit records through the model and the trim search, at 20 and 200 nA.

`timescale 1ns / 1ps

module record_channel #(
    parameter real LEVEL = 20.0e-9,
    parameter int  MAX_BITS = 8192
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                trim_en,
    input  logic [MAX_BITS-1:0] record,     // bit k is sent k-th
    input  int                  bits,
    input  int                  out
);

    localparam real BIT_TIME = 500.0e-6;
    localparam real EDGE = 20.0e-6;
    localparam real RECORD_START = 2.1e-3;
    localparam real STEP = 1.0e-6;
    localparam real SOURCE_RESISTANCE = 1.0e9;

    real on_level;
    real off_level;
    real source;
    real ienv;
    real itest = 0.0;
    logic [4:0] d;
    logic tie;
    logic hyst_en;
    logic trim_done;
    logic data;
    real isum;

    slicer_model chain (
        .ienv(ienv), .itest(itest), .d(d), .tie(tie), .hyst_en(hyst_en),
        .data(data), .isum(isum)
    );

    trim_sar search (
        .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .test_tie(1'b0), .data(data),
        .d(d), .tie(tie), .hyst_en(hyst_en), .trim_done(trim_done)
    );

    // ENVELOPE
    // Geometric mean of the two levels until the record starts, then each bit with a 20 us
    // linear edge. The source is a Norton source of 1 GOhm, so the pin loses the input node
    // voltage over it.
    function automatic real target(input real seconds);
        int index;
        if (seconds < RECORD_START)
            return LEVEL * $sqrt(0.2);
        index = int'($floor((seconds - RECORD_START) / BIT_TIME));
        if (index >= bits)
            index = bits - 1;
        return record[index] ? on_level : off_level;
    endfunction

    initial begin
        on_level = LEVEL;
        off_level = 0.2 * LEVEL;
        source = target(0.0);
        ienv = source - chain.input_voltage / SOURCE_RESISTANCE;
        forever begin
            #(STEP * 1.0e9);
            begin : edge_step
                real goal;
                real slew;
                goal = target($realtime * 1.0e-9);
                slew = (on_level - off_level) * STEP / EDGE;
                if (goal > source + slew)
                    source = source + slew;
                else if (goal < source - slew)
                    source = source - slew;
                else
                    source = goal;
            end
            ienv = source - chain.input_voltage / SOURCE_RESISTANCE;
        end
    end

    // SAMPLING AT MID-BIT
    initial begin
        #((RECORD_START * 1.0e9));
        $display("trimmed_%0d = %0d", int'(LEVEL * 1.0e9), trim_done === 1'b1);
        for (int k = 0; k < bits; k++) begin
            #((k == 0 ? 0.5 : 1.0) * BIT_TIME * 1.0e9);
            $fdisplay(out, "%.0f,%0d,%0d,%0d,%.6e,%0d", LEVEL * 1.0e9, k, record[k],
                      (data === 1'b1) ? 1 : ((data === 1'b0) ? 0 : -1), isum, {~d[4], d[3:0]});
        end
    end

endmodule

module record_tb;

    localparam real CLOCK_PERIOD = 31.25e-6;
    localparam real TRIM_ENABLE = 0.15e-3;
    localparam int  MAX_BITS = 8192;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_en = 1'b0;
    logic [MAX_BITS-1:0] record = '0;
    int bits = 0;
    int out;

    always #(CLOCK_PERIOD * 0.5e9) clk = ~clk;

    // RECORD FILE
    // One bit a line, first bit first.
    initial begin : load
        string record_path;
        string out_path;
        string token;
        int handle;

        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "record_tb: needs +record=FILE and +out=FILE");
        handle = $fopen(record_path, "r");
        if (handle == 0)
            $fatal(1, "record_tb: cannot open %s", record_path);
        while ($fscanf(handle, "%s", token) == 1) begin
            if (bits == MAX_BITS)
                $fatal(1, "record_tb: %s holds more than %0d bits", record_path, MAX_BITS);
            if (token != "0" && token != "1")
                $fatal(1, "record_tb: %s:%0d is not a bit", record_path, bits + 1);
            record[bits] = (token == "1");
            bits++;
        end
        $fclose(handle);
        if (bits == 0)
            $fatal(1, "record_tb: %s holds no bits", record_path);

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "record_tb: cannot open %s", out_path);
        $fdisplay(out, "level_na,bit,sent,decoded,isum,code");
        $display("bits = %0d", bits);

        #(20.0e3) rst_n = 1'b1;
        #(TRIM_ENABLE * 1.0e9 - 20.0e3) trim_en = 1'b1;
        #(2.1e6 + bits * 500.0e3 + 10.0e3 - TRIM_ENABLE * 1.0e9);
        $fclose(out);
        $finish;
    end

    record_channel #(.LEVEL(20.0e-9), .MAX_BITS(MAX_BITS)) low (
        .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .record(record), .bits(bits), .out(out)
    );

    record_channel #(.LEVEL(200.0e-9), .MAX_BITS(MAX_BITS)) high (
        .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .record(record), .bits(bits), .out(out)
    );

endmodule
