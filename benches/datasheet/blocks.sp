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

* ENVELOPE STEPS, 2 MS EACH, FROM THE OPERATING POINT AT 200 NA
Ienv 0 ienv PWL(0 200n 2m 200n 2.1m 4n 4m 4n 4.1m 20n 6m 20n 6.1m 63n 8m 63n 8.1m 600n 12m 600n)
Renv ienv 0 1G
Cenv ienv 0 1p

.control
* SUPPLY CURRENT AT 200 NA
* vectors made after an analysis vanish at the next one, so the op figures are made first
let input_200_mv = 0
op
let input_200_mv = v(ienv)*1000
let bias_na = i(vbias_supply)*1e9
let conveyor_na = i(vconveyor_supply)*1e9
let tracker_na = i(vtracker_supply)*1e9
let normalizer_na = i(vnormalizer_supply)*1e9
let comparator_na = i(vcomparator_supply)*1e9
let dac_na = i(vdac_supply)*1e9
let total_na = -i(vsupply)*1e9
echo "bias_supply_na = $&bias_na"
echo "conveyor_supply_na = $&conveyor_na"
echo "tracker_supply_na = $&tracker_na"
echo "normalizer_supply_na = $&normalizer_na"
echo "comparator_supply_na = $&comparator_na"
echo "dac_supply_na = $&dac_na"
echo "total_supply_na = $&total_na"

* INPUT COMPLIANCE
* A DC sweep to 600 nA lands on a second solution with the log drain near vdd, which the
* transient from 200 nA never reaches, so the pin voltage is read at the end of each step.
save v(ienv) v(log_drain)
tran 10u 12m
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
