// Real-number model of the slicer chain, one module a block.

`timescale 1ns / 1ps

// EKV LAW
// Current of a MOS against its gate drive from weak to moderate inversion, and its inverse.
module slicer_ekv;

    function automatic real current(input real drive, input real kappa, input real specific,
                                    input real thermal);
        real half;
        half = $ln(1.0 + $exp(kappa * drive / (2.0 * thermal)));
        return specific * half * half;
    endfunction

    function automatic real drive(input real current, input real kappa, input real specific,
                                  input real thermal);
        real root;
        root = $sqrt(((current > 1.0e-15) ? current : 1.0e-15) / specific);
        return 2.0 * thermal / kappa * $ln($exp(root) - 1.0);
    endfunction

endmodule

// CONVEYOR
// The log device takes the pin current and sets vlog. The I1 copy shares its gate and the
// I2 transistor sits on vmean; both follow the log device's law with their own gains.
module slicer_conveyor (
    input  real ienv,
    input  real vmean,
    input  real ut,
    output real vlog,
    output real i1,
    output real i2,
    output real input_voltage
);

    real kappa_weak = 0.932734;     // weak-inversion gate coupling of the log device's law
    real specific = 44.0803e-9;     // specific current of the law
    real threshold = 0.182723;      // threshold of the law, V
    real copy_gain = 1.15430;       // I1 against the pin current
    real mean_gain = 1.15429;       // I2 against the pin current with vmean on vlog
    real input_rest = 0.541774;     // input node voltage at 20 nA, V
    real input_slope = 0.642018e-3; // input node voltage per decade, V

    localparam real FLOOR = 1.0e-12;  // keeps the logarithm defined with no envelope

    slicer_ekv law ();

    assign vlog = threshold + law.drive(ienv, kappa_weak, specific, ut);
    assign i1 = copy_gain * law.current(vlog - threshold, kappa_weak, specific, ut);
    assign i2 = mean_gain * law.current(vmean - threshold, kappa_weak, specific, ut);
    assign input_voltage = input_rest
                           + input_slope * $log10(((ienv > FLOOR) ? ienv : FLOOR) / 20.0e-9);

endmodule

// TRACKER
// First-order follower of vlog. Its offset moves linearly with vlog between the levels where it
// was measured. The tie switch puts vlog on vmean.
module slicer_tracker (
    input  logic ready,
    input  real  vlog,
    input  logic tie,
    output real  vmean
);

    real tau = 2.04618e-3;          // time constant, s
    real offset = 1.092e-3;         // vmean minus vlog when settled at offset_vlog, V
    real offset_slope = -15.73e-3;  // change of the offset per volt of vlog
    real offset_vlog = 0.179509;    // vlog where offset holds, V
    real step = 1.0e-6;             // update interval, s

    real settled;

    assign settled = vlog + offset + offset_slope * (vlog - offset_vlog);

    // Until the first step vmean sits where the operating point puts it.
    logic running = 1'b0;
    real held = 0.0;

    assign vmean = running ? held : (tie === 1'b1 ? vlog : settled);

    initial begin
        wait (ready);
        forever begin
            #(step * 1.0e9);
            if (!running)
                held = vmean;
            else if (tie === 1'b1)
                held = vlog;
            else
                held = held + (settled - held) * (1.0 - $exp(-step / tau));
            running = 1'b1;
        end
    end

endmodule

// NORMALIZER
// Gilbert gain cell. The input diodes follow the EKV law, which covers the few hundred
// nanoamps where they leave weak inversion. The output pair stays in weak inversion and has its
// wells at its sources, so its gate coupling alone sets the loop.
module slicer_normalizer (
    input  real i1,
    input  real i2,
    input  real ut,
    output real iout
);

    real diode_kappa_weak = 0.878439;   // weak-inversion gate coupling of the input diodes' law
    real diode_specific = 650.335e-9;   // specific current of an input diode
    real pair_kappa = 0.811217;         // gate coupling of the output pair
    real ib = 10.8305e-9;               // tail current
    real gain = 1.00575;                // output span against 2 IB
    real offset = -0.285751e-9;         // output at I1 = I2, A

    slicer_ekv law ();

    real ratio;                     // output pair, I1 side against I2 side

    assign ratio = $exp(pair_kappa / ut * (law.drive(i1, diode_kappa_weak, diode_specific, ut)
                                          - law.drive(i2, diode_kappa_weak, diode_specific, ut)));
    assign iout = gain * ib * (ratio - 1.0) / (ratio + 1.0) + offset;

endmodule

// TRIM DAC
// Current into isum at each code c = {~d[4], d[3:0]}, from the measured table.
module slicer_trim_dac (
    input  logic       ready,
    input  logic [4:0] d,
    output real        idac
);

    real level [0:31] = '{
        -2.20988e-09, -2.06847e-09, -1.92652e-09, -1.78513e-09,
        -1.64332e-09, -1.50191e-09, -1.35998e-09, -1.21857e-09,
        -1.07803e-09, -9.36612e-10, -7.94660e-10, -6.53238e-10,
        -5.11395e-10, -3.69966e-10, -2.28002e-10, -8.65652e-11,
        5.03962e-11, 1.91838e-10, 3.33817e-10, 4.75263e-10,
        6.17140e-10, 7.58593e-10, 9.00585e-10, 1.04204e-09,
        1.18263e-09, 1.32412e-09, 1.46611e-09, 1.60758e-09,
        1.74949e-09, 1.89095e-09, 2.03297e-09, 2.17443e-09
    };
    logic [4:0] code;

    // An unknown code gives no current, so the comparator sees the chain alone.
    always @(d or ready) begin
        code = {~d[4], d[3:0]};
        idac = $isunknown(code) ? 0.0 : level[code];
    end

endmodule

// COMPARATOR
// Trip current with thresholds at +/- the hysteresis about it, sampled every step.
module slicer_comparator (
    input  logic ready,
    input  real  isum,
    input  logic hyst_en,
    output logic data
);

    real trip = -49.6559e-12;       // isum at which data switches with hysteresis off, A
    real hysteresis = 0.489787e-9;  // half the distance between the two thresholds, A
    real step = 1.0e-6;             // update interval, s

    initial begin
        data = 1'b0;
        wait (ready);
        forever begin
            #(step * 1.0e9);
            if (hyst_en !== 1'b1)
                data = isum > trip;
            else if (data)
                data = isum > trip - hysteresis;
            else
                data = isum > trip + hysteresis;
        end
    end

endmodule

// SLICER
module slicer_model (
    input  real        ienv,      // envelope current into the ienv pin, A
    input  real        itest,     // test current into isum, A
    input  logic [4:0] d,         // trim code as rtl/trim_sar.sv drives it
    input  logic       tie,       // tie switch, vmean to vlog
    input  logic       hyst_en,
    output logic       data,
    output real        isum       // net current into the comparator input, A
);

    real ut = 25.8649e-3;         // thermal voltage at the corner, V
    logic ready = 1'b0;

    real vlog;
    real vmean;
    real i1;
    real i2;
    real input_voltage;
    real inorm;
    real idac;

    slicer_conveyor conveyor (
        .ienv(ienv), .vmean(vmean), .ut(ut),
        .vlog(vlog), .i1(i1), .i2(i2), .input_voltage(input_voltage)
    );

    slicer_tracker tracker (.ready(ready), .vlog(vlog), .tie(tie), .vmean(vmean));

    slicer_normalizer normalizer (.i1(i1), .i2(i2), .ut(ut), .iout(inorm));

    slicer_trim_dac trim_dac (.ready(ready), .d(d), .idac(idac));

    assign isum = inorm + idac + itest;

    slicer_comparator comparator (.ready(ready), .isum(isum), .hyst_en(hyst_en), .data(data));

    // PARAMETER FILE
    // One "name value" pair a line in SI units, # starts a comment. An unknown name or a
    // line that does not parse stops the run, so a stale file cannot pass unnoticed. Without
    // the file every block keeps its defaults, which are the fit at the typical corner.
    task automatic set_parameter(input string name, input real value);
        int code;

        if (name == "ut")                       ut = value;
        else if (name == "log_kappa_weak")      conveyor.kappa_weak = value;
        else if (name == "log_specific")        conveyor.specific = value;
        else if (name == "log_threshold")       conveyor.threshold = value;
        else if (name == "copy_gain")           conveyor.copy_gain = value;
        else if (name == "mean_gain")           conveyor.mean_gain = value;
        else if (name == "input_rest")          conveyor.input_rest = value;
        else if (name == "input_slope")         conveyor.input_slope = value;
        else if (name == "tracker_tau")         tracker.tau = value;
        else if (name == "tracker_offset")      tracker.offset = value;
        else if (name == "tracker_offset_slope") tracker.offset_slope = value;
        else if (name == "tracker_offset_vlog") tracker.offset_vlog = value;
        else if (name == "diode_kappa_weak")    normalizer.diode_kappa_weak = value;
        else if (name == "diode_specific")      normalizer.diode_specific = value;
        else if (name == "kappa_pair")          normalizer.pair_kappa = value;
        else if (name == "ib")                  normalizer.ib = value;
        else if (name == "normalizer_gain")     normalizer.gain = value;
        else if (name == "normalizer_offset")   normalizer.offset = value;
        else if (name == "comparator_trip")     comparator.trip = value;
        else if (name == "comparator_hysteresis") comparator.hysteresis = value;
        else if (name.len() == 6 && name.substr(0, 3) == "dac_"
                 && $sscanf(name.substr(4, 5), "%d", code) == 1 && code >= 0 && code < 32)
            trim_dac.level[code] = value;
        // Kept in the file for the datasheet and not used here. The conveyor's own law comes
        // from its block sweep, the input diodes' coupling has already fixed their law, and the
        // block sweeps that set the laws already contain every source coupling.
        else if (name == "kappa_log" || name == "kappa_copy" || name == "kappa_mean"
                 || name == "kappa_diode" || (name.len() > 4 && name.substr(0, 3) == "eta_"))
            ;
        else
            $fatal(1, "slicer_model: unknown parameter %s", name);
    endtask

    initial begin : load
        string path;
        string line;
        string name;
        string extra;
        real value;
        int handle;
        int fields;
        int number;

        if ($value$plusargs("model_params=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0)
                $fatal(1, "slicer_model: cannot open %s", path);
            number = 0;
            while ($fgets(line, handle) > 0) begin
                number++;
                fields = $sscanf(line, "%s %f %s", name, value, extra);
                if (fields <= 0 || name.substr(0, 0) == "#")
                    continue;
                if (fields == 3 && extra.substr(0, 0) == "#")
                    fields = 2;
                if (fields != 2)
                    $fatal(1, "slicer_model: %s:%0d does not read as name and value", path, number);
                set_parameter(name, value);
            end
            $fclose(handle);
        end
        ready = 1'b1;
    end

endmodule
