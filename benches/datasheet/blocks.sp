* blocks: input compliance from 4 to 600 nA and supply current of each block at 200 nA
.include benches/supply.inc

* BLOCKS, EACH ON ITS OWN SUPPLY AMMETER
Vbias_supply vdd vdd_bias 0
Xbias vdd_bias 0 ibias vbpc vbn bias
Vconveyor_supply vdd vdd_conveyor 0
Xconveyor vdd_conveyor 0 ienv ienv log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Vtracker_supply vdd vdd_tracker 0
Xtracker vdd_tracker 0 vlog vmean vmean tie ibias vbpc vbn tracker
Vnormalizer_supply vdd vdd_normalizer 0
Xnormalizer vdd_normalizer 0 i1 i2 isum ibias vbpc vbn normalizer
Vcomparator_supply vdd vdd_comparator 0
Xcomparator vdd_comparator 0 isum isum out hyst_en ibias vbpc vbn comparator
Vdac_supply vdd vdd_dac 0
Xtrim_dac vdd_dac 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xdata_buffer data out vdd 0 sg13g2_buf_1
Xdata_load data_load data vdd 0 sg13g2_buf_1

.include benches/controls_idle.inc
Rtie tie 0 1k
* Hysteresis off, as at the operating point of every deck
Rhyst hyst_en 0 1k
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

* ENVELOPE STEPS, 2 MS EACH, FROM THE OPERATING POINT AT 200 NA
Ienv 0 ienv PWL(0 200n 2m 200n 2.1m 4n 4m 4n 4.1m 20n 6m 20n 6.1m 63n 8m 63n 8.1m 600n 12m 600n)
Renv ienv 0 1G
Cenv ienv 0 1p

.control
* SUPPLY CURRENT AT 200 NA
* Read from the transient, 1.9 ms into the 200 nA step: at the operating point the start
* current flows into the comparator's decision node.
save v(ienv) v(log_drain) i(vbias_supply) i(vconveyor_supply) i(vtracker_supply) i(vnormalizer_supply)
+ i(vcomparator_supply) i(vdac_supply) i(vsupply)
tran 10u 12m
let bias_current = 1
meas tran bias_current find i(vbias_supply) at=1.9m
let bias_supply_na = bias_current*1e9
echo "bias_supply_na = $&bias_supply_na"
let conveyor_current = 1
meas tran conveyor_current find i(vconveyor_supply) at=1.9m
let conveyor_supply_na = conveyor_current*1e9
echo "conveyor_supply_na = $&conveyor_supply_na"
let tracker_current = 1
meas tran tracker_current find i(vtracker_supply) at=1.9m
let tracker_supply_na = tracker_current*1e9
echo "tracker_supply_na = $&tracker_supply_na"
let normalizer_current = 1
meas tran normalizer_current find i(vnormalizer_supply) at=1.9m
let normalizer_supply_na = normalizer_current*1e9
echo "normalizer_supply_na = $&normalizer_supply_na"
let comparator_current = 1
meas tran comparator_current find i(vcomparator_supply) at=1.9m
let comparator_supply_na = comparator_current*1e9
echo "comparator_supply_na = $&comparator_supply_na"
let dac_current = 1
meas tran dac_current find i(vdac_supply) at=1.9m
let dac_supply_na = dac_current*1e9
echo "dac_supply_na = $&dac_supply_na"
let total_current = 1
meas tran total_current find i(vsupply) at=1.9m
let total_supply_na = -total_current*1e9
echo "total_supply_na = $&total_supply_na"
meas tran input_200_mv find v(ienv) at=1.99m
let input_200_mv = input_200_mv*1000

* INPUT COMPLIANCE
* A DC sweep to 600 nA lands on a second solution with the log drain near vdd, which the
* transient from 200 nA never reaches, so the pin voltage is read at the end of each step.
meas tran input_4_mv find v(ienv) at=3.99m
meas tran input_20_mv find v(ienv) at=5.99m
meas tran input_63_mv find v(ienv) at=7.99m
meas tran input_600_mv find v(ienv) at=11.99m
meas tran drain_600_mv find v(log_drain) at=11.99m
let input_4n_mv = input_4_mv*1000
let input_20n_mv = input_20_mv*1000
let input_63n_mv = input_63_mv*1000
let input_200n_mv = input_200_mv
let input_600n_mv = input_600_mv*1000
let log_drain_600n_mv = drain_600_mv*1000
echo "input_4n_mv = $&input_4n_mv"
echo "input_20n_mv = $&input_20n_mv"
echo "input_63n_mv = $&input_63n_mv"
echo "input_200n_mv = $&input_200n_mv"
echo "input_600n_mv = $&input_600n_mv"
echo "log_drain_600n_mv = $&log_drain_600n_mv"
.endc
.end
