* conveyor_op: log node, log device drain and input node at 4 nA and 200 nA DC
.include benches/supply.inc

* BLOCKS, NORMALIZER AS THE LOAD WITH ISUM HELD AT 0.5 V
Xbias vdd 0 ibias vbpc vbn bias
Vconveyor vdd vdd_conveyor 0
Xconveyor vdd_conveyor 0 ienv ienv log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Vtracker vdd vdd_tracker 0
Xtracker vdd_tracker 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vsum isum 0 0.5
Rtie tie 0 1k

* ENVELOPE
Ienv 0 ienv dc 4n
Renv ienv 0 1G
Cenv ienv 0 1p

.control
op
let vlog_mv = v(vlog)*1000
let log_vds_mv = v(log_drain)*1000
let input_mv = v(ienv)*1000
let vmean_mv = v(vmean)*1000
let conveyor_supply_na = i(vconveyor)*1e9
let tracker_supply_na = i(vtracker)*1e9
echo "vlog_mv = $&vlog_mv"
echo "log_vds_mv = $&log_vds_mv"
echo "input_mv = $&input_mv"
echo "vmean_mv = $&vmean_mv"
echo "conveyor_supply_na = $&conveyor_supply_na"
echo "tracker_supply_na = $&tracker_supply_na"

alter Ienv dc = 200n
op
let input_200n_mv = v(ienv)*1000
let vlog_200n_mv = v(vlog)*1000
let log_vds_200n_mv = v(log_drain)*1000
let gate_200n_mv = v(xconveyor.cascode_gate)*1000
let conveyor_supply_200n_na = i(vconveyor)*1e9
echo "input_200n_mv = $&input_200n_mv"
echo "vlog_200n_mv = $&vlog_200n_mv"
echo "log_vds_200n_mv = $&log_vds_200n_mv"
echo "cascode_gate_200n_mv = $&gate_200n_mv"
echo "conveyor_supply_200n_na = $&conveyor_supply_200n_na"
.endc
.end
