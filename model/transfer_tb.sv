// Normalizer transfer of the model at the points of the transistor sweep.

`timescale 1ns / 1ps

module transfer_tb;

    real ienv = 20.0e-9;
    real itest = 0.0;
    logic [4:0] d = 5'b00000;      // mid-scale, as the transfer bench holds it
    logic tie = 1'b0;
    logic hyst_en = 1'b0;
    logic data;
    real isum;

    slicer_model dut (
        .ienv(ienv), .itest(itest), .d(d), .tie(tie), .hyst_en(hyst_en),
        .data(data), .isum(isum)
    );

    // The transistor bench drives the normalizer inputs from current sources and reads its
    // output through an ammeter, so the bench forces I1 and I2 and reads the normalizer alone.
    initial begin : sweep
        string points_path;
        string out_path;
        string line;
        int points;
        int out;
        int fields;
        int count;
        real level;
        real i1;
        real i2;

        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "transfer_tb: needs +points=FILE and +out=FILE");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "transfer_tb: cannot open %s", points_path);
        out = $fopen(out_path, "w");
        $fdisplay(out, "level,i1,i2,isum");

        #1;
        count = 0;
        while ($fgets(line, points) > 0) begin
            fields = $sscanf(line, "%f %f %f", level, i1, i2);
            if (fields != 3)
                $fatal(1, "transfer_tb: %s:%0d does not read as level, I1 and I2", points_path, count + 1);
            force dut.i1 = i1;
            force dut.i2 = i2;
            #1;
            $fdisplay(out, "%.9e,%.9e,%.9e,%.9e", level, i1, i2, dut.inorm);
            count++;
        end
        $fclose(points);
        $fclose(out);
        $display("points = %0d", count);
        $finish;
    end

endmodule
