// Vector wrapper that lets d_cosim run the trim search.

`timescale 1ns / 1ns

module trim_sar_cosim (
    input  wire  [4:0] pins,       // clk rst_n trim_en test_tie data
    output logic [7:0] controls    // d[4:0] tie hyst_en trim_done
);

    // d_cosim maps the first node of a bracket list to the top bit.
    trim_sar search (
        .clk      (pins[4]),
        .rst_n    (pins[3]),
        .trim_en  (pins[2]),
        .test_tie (pins[1]),
        .data     (pins[0]),
        .d        (controls[7:3]),
        .tie      (controls[2]),
        .hyst_en (controls[1]),
        .trim_done(controls[0])
    );

endmodule
