* conveyor_copy: input node voltage and I1 copy error against the current entering ienv, at 4 nA and 200 nA DC
.include benches/supply.inc

* MASTER BIAS UNIT, A COPY OF THE BIAS TREE'S, SO VBP FOLLOWS THE CORNER
XMP0 ibias ibias vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* CONVEYOR, LOOPS CLOSED AND VMEAN HELD AT VLOG AS BY THE TIE SWITCH
Xconveyor vdd 0 ienv ienv drain drain vlog vlog i1 i2 ibias vbpc vbn conveyor
Vbpc vbpc vdd 0                 ; vbpc and vbn are not used inside the conveyor
Vbn vbn 0 0

* NORMALIZER INPUT DIODES AS VOLTAGES, WHICH ALSO READ I1 AND I2
* The diodes sit 0.1 to 0.4 V below vdd over corners and levels.
Vi1 i1 0 {vdd - 0.25}
Vi2 i2 0 {vdd - 0.25}

* ENVELOPE, READ WHERE IT ENTERS THE PIN SO THE SOURCE LOSS IS LEFT OUT
Ienv 0 source dc 4n
Renv source 0 1G
Cenv source 0 1p
Vin source ienv 0

.control
op
let error_4n = (-i(vi1)/i(vin) - 1)*100
let input_4n_mv = v(ienv)*1000
* each op starts a new plot, so the first results move on as variables
set error_4n = $&error_4n
set input_4n_mv = $&input_4n_mv
alter Ienv dc = 200n
op
let error_4n = $error_4n
let input_4n_mv = $input_4n_mv
let input_200n_mv = v(ienv)*1000
let input_mv = input_4n_mv
if input_200n_mv > input_mv
  let input_mv = input_200n_mv
end
let error_200n = (-i(vi1)/i(vin) - 1)*100
let copy_error_pct = abs(error_4n)
if abs(error_200n) > copy_error_pct
  let copy_error_pct = abs(error_200n)
end
echo "copy_error_4n_pct = $&error_4n"
echo "copy_error_200n_pct = $&error_200n"
echo "copy_error_pct = $&copy_error_pct"
echo "input_4n_mv = $&input_4n_mv"
echo "input_200n_mv = $&input_200n_mv"
echo "input_mv = $&input_mv"
.endc
.end
