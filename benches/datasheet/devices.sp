* devices: drain current and output conductance of each device group at 20 nA
.include benches/supply.inc
.include benches/chain.inc
.include benches/controls_idle.inc
Rtie tie 0 1k
Rhyst hyst_en 0 1k
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

Ienv 0 ienv dc 20n
Renv ienv 0 1G
Cenv ienv 0 1p

* A stack is judged at its top unit, whose own gds is divided by its gain over the unit below,
* as for a cascode; the units further down lower it again, so a long stack reads high.
.control
op
* log device, two in series
let id_now = abs(@n.xconveyor.xml1.nsg13_lv_nmos[ids])
let gds_now = @n.xconveyor.xml1.nsg13_lv_nmos[gds]
let gm_now = @n.xconveyor.xml1.nsg13_lv_nmos[gm] + @n.xconveyor.xml1.nsg13_lv_nmos[gmb]
let gds_lower = @n.xconveyor.xml2.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let conveyor_ml1_id_na = id_now*1e9
let conveyor_ml1_gout_ps = gds_now*1e12
let conveyor_ml1_early_v = id_now/gds_now
echo "conveyor_ml1_id_na = $&conveyor_ml1_id_na"
echo "conveyor_ml1_gout_ps = $&conveyor_ml1_gout_ps"
echo "conveyor_ml1_early_v = $&conveyor_ml1_early_v"
* I1 copy, two in series
let id_now = abs(@n.xconveyor.xma1.nsg13_lv_nmos[ids])
let gds_now = @n.xconveyor.xma1.nsg13_lv_nmos[gds]
let gm_now = @n.xconveyor.xma1.nsg13_lv_nmos[gm] + @n.xconveyor.xma1.nsg13_lv_nmos[gmb]
let gds_lower = @n.xconveyor.xma2.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let conveyor_ma1_id_na = id_now*1e9
let conveyor_ma1_gout_ps = gds_now*1e12
let conveyor_ma1_early_v = id_now/gds_now
echo "conveyor_ma1_id_na = $&conveyor_ma1_id_na"
echo "conveyor_ma1_gout_ps = $&conveyor_ma1_gout_ps"
echo "conveyor_ma1_early_v = $&conveyor_ma1_early_v"
* I2 transistor, two in series
let id_now = abs(@n.xconveyor.xmb1.nsg13_lv_nmos[ids])
let gds_now = @n.xconveyor.xmb1.nsg13_lv_nmos[gds]
let gm_now = @n.xconveyor.xmb1.nsg13_lv_nmos[gm] + @n.xconveyor.xmb1.nsg13_lv_nmos[gmb]
let gds_lower = @n.xconveyor.xmb2.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let conveyor_mb1_id_na = id_now*1e9
let conveyor_mb1_gout_ps = gds_now*1e12
let conveyor_mb1_early_v = id_now/gds_now
echo "conveyor_mb1_id_na = $&conveyor_mb1_id_na"
echo "conveyor_mb1_gout_ps = $&conveyor_mb1_gout_ps"
echo "conveyor_mb1_early_v = $&conveyor_mb1_early_v"
* input cascode
let id_now = abs(@n.xconveyor.xmc.nsg13_lv_pmos[ids])
let gds_now = @n.xconveyor.xmc.nsg13_lv_pmos[gds]
let conveyor_mc_id_na = id_now*1e9
let conveyor_mc_gout_ps = gds_now*1e12
let conveyor_mc_early_v = id_now/gds_now
echo "conveyor_mc_id_na = $&conveyor_mc_id_na"
echo "conveyor_mc_gout_ps = $&conveyor_mc_gout_ps"
echo "conveyor_mc_early_v = $&conveyor_mc_early_v"
* regulating amplifier input
let id_now = abs(@n.xconveyor.xpx.nsg13_lv_pmos[ids])
let gds_now = @n.xconveyor.xpx.nsg13_lv_pmos[gds]
let conveyor_px_id_na = id_now*1e9
let conveyor_px_gout_ps = gds_now*1e12
let conveyor_px_early_v = id_now/gds_now
echo "conveyor_px_id_na = $&conveyor_px_id_na"
echo "conveyor_px_gout_ps = $&conveyor_px_gout_ps"
echo "conveyor_px_early_v = $&conveyor_px_early_v"
* regulating amplifier output, two in series
let id_now = abs(@n.xconveyor.xno1.nsg13_lv_nmos[ids])
let gds_now = @n.xconveyor.xno1.nsg13_lv_nmos[gds]
let gm_now = @n.xconveyor.xno1.nsg13_lv_nmos[gm] + @n.xconveyor.xno1.nsg13_lv_nmos[gmb]
let gds_lower = @n.xconveyor.xno2.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let conveyor_no1_id_na = id_now*1e9
let conveyor_no1_gout_ps = gds_now*1e12
let conveyor_no1_early_v = id_now/gds_now
echo "conveyor_no1_id_na = $&conveyor_no1_id_na"
echo "conveyor_no1_gout_ps = $&conveyor_no1_gout_ps"
echo "conveyor_no1_early_v = $&conveyor_no1_early_v"
* hold amplifier input
let id_now = abs(@n.xconveyor.xqa.nsg13_lv_pmos[ids])
let gds_now = @n.xconveyor.xqa.nsg13_lv_pmos[gds]
let conveyor_qa_id_na = id_now*1e9
let conveyor_qa_gout_ps = gds_now*1e12
let conveyor_qa_early_v = id_now/gds_now
echo "conveyor_qa_id_na = $&conveyor_qa_id_na"
echo "conveyor_qa_gout_ps = $&conveyor_qa_gout_ps"
echo "conveyor_qa_early_v = $&conveyor_qa_early_v"
* input diode
let id_now = abs(@n.xnormalizer.xq1.nsg13_lv_pmos[ids])
let gds_now = @n.xnormalizer.xq1.nsg13_lv_pmos[gds]
let normalizer_q1_id_na = id_now*1e9
let normalizer_q1_gout_ps = gds_now*1e12
let normalizer_q1_early_v = id_now/gds_now
echo "normalizer_q1_id_na = $&normalizer_q1_id_na"
echo "normalizer_q1_gout_ps = $&normalizer_q1_gout_ps"
echo "normalizer_q1_early_v = $&normalizer_q1_early_v"
* output pair
let id_now = abs(@n.xnormalizer.xq3.nsg13_lv_pmos[ids])
let gds_now = @n.xnormalizer.xq3.nsg13_lv_pmos[gds]
let normalizer_q3_id_na = id_now*1e9
let normalizer_q3_gout_ps = gds_now*1e12
let normalizer_q3_early_v = id_now/gds_now
echo "normalizer_q3_id_na = $&normalizer_q3_id_na"
echo "normalizer_q3_gout_ps = $&normalizer_q3_gout_ps"
echo "normalizer_q3_early_v = $&normalizer_q3_early_v"
* tail
let id_now = abs(@n.xnormalizer.xq5.nsg13_lv_pmos[ids])
let gds_now = @n.xnormalizer.xq5.nsg13_lv_pmos[gds]
let normalizer_q5_id_na = id_now*1e9
let normalizer_q5_gout_ps = gds_now*1e12
let normalizer_q5_early_v = id_now/gds_now
echo "normalizer_q5_id_na = $&normalizer_q5_id_na"
echo "normalizer_q5_gout_ps = $&normalizer_q5_gout_ps"
echo "normalizer_q5_early_v = $&normalizer_q5_early_v"
* output mirror, four in series
let id_now = abs(@n.xnormalizer.xmn3a.nsg13_lv_nmos[ids])
let gds_now = @n.xnormalizer.xmn3a.nsg13_lv_nmos[gds]
let gm_now = @n.xnormalizer.xmn3a.nsg13_lv_nmos[gm] + @n.xnormalizer.xmn3a.nsg13_lv_nmos[gmb]
let gds_lower = @n.xnormalizer.xmn3b.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let normalizer_mn3a_id_na = id_now*1e9
let normalizer_mn3a_gout_ps = gds_now*1e12
let normalizer_mn3a_early_v = id_now/gds_now
echo "normalizer_mn3a_id_na = $&normalizer_mn3a_id_na"
echo "normalizer_mn3a_gout_ps = $&normalizer_mn3a_gout_ps"
echo "normalizer_mn3a_early_v = $&normalizer_mn3a_early_v"
* input pair, thick oxide
let id_now = abs(@n.xtracker.xpa.nsg13_hv_pmos[ids])
let gds_now = @n.xtracker.xpa.nsg13_hv_pmos[gds]
let tracker_pa_id_na = id_now*1e9
let tracker_pa_gout_ps = gds_now*1e12
let tracker_pa_early_v = id_now/gds_now
echo "tracker_pa_id_na = $&tracker_pa_id_na"
echo "tracker_pa_gout_ps = $&tracker_pa_gout_ps"
echo "tracker_pa_early_v = $&tracker_pa_early_v"
* mirror copy, thick oxide, two in series
let id_now = abs(@n.xtracker.xno1.nsg13_hv_nmos[ids])
let gds_now = @n.xtracker.xno1.nsg13_hv_nmos[gds]
let gm_now = @n.xtracker.xno1.nsg13_hv_nmos[gm] + @n.xtracker.xno1.nsg13_hv_nmos[gmb]
let gds_lower = @n.xtracker.xno2.nsg13_hv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let tracker_no1_id_na = id_now*1e9
let tracker_no1_gout_ps = gds_now*1e12
let tracker_no1_early_v = id_now/gds_now
echo "tracker_no1_id_na = $&tracker_no1_id_na"
echo "tracker_no1_gout_ps = $&tracker_no1_gout_ps"
echo "tracker_no1_early_v = $&tracker_no1_early_v"
* tail, thirteen in series
let id_now = abs(@n.xtracker.xpt13.nsg13_lv_pmos[ids])
let gds_now = @n.xtracker.xpt13.nsg13_lv_pmos[gds]
let gm_now = @n.xtracker.xpt13.nsg13_lv_pmos[gm] + @n.xtracker.xpt13.nsg13_lv_pmos[gmb]
let gds_lower = @n.xtracker.xpt12.nsg13_lv_pmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let tracker_pt13_id_na = id_now*1e9
let tracker_pt13_gout_ps = gds_now*1e12
let tracker_pt13_early_v = id_now/gds_now
echo "tracker_pt13_id_na = $&tracker_pt13_id_na"
echo "tracker_pt13_gout_ps = $&tracker_pt13_gout_ps"
echo "tracker_pt13_early_v = $&tracker_pt13_early_v"
* output follower, four in series
let id_now = abs(@n.xtracker.xnf1.nsg13_lv_nmos[ids])
let gds_now = @n.xtracker.xnf1.nsg13_lv_nmos[gds]
let gm_now = @n.xtracker.xnf1.nsg13_lv_nmos[gm] + @n.xtracker.xnf1.nsg13_lv_nmos[gmb]
let gds_lower = @n.xtracker.xnf2.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let tracker_nf1_id_na = id_now*1e9
let tracker_nf1_gout_ps = gds_now*1e12
let tracker_nf1_early_v = id_now/gds_now
echo "tracker_nf1_id_na = $&tracker_nf1_id_na"
echo "tracker_nf1_gout_ps = $&tracker_nf1_gout_ps"
echo "tracker_nf1_early_v = $&tracker_nf1_early_v"
* first stage
let id_now = abs(@n.xcomparator.xm1.nsg13_lv_nmos[ids])
let gds_now = @n.xcomparator.xm1.nsg13_lv_nmos[gds]
let comparator_m1_id_na = id_now*1e9
let comparator_m1_gout_ps = gds_now*1e12
let comparator_m1_early_v = id_now/gds_now
echo "comparator_m1_id_na = $&comparator_m1_id_na"
echo "comparator_m1_gout_ps = $&comparator_m1_gout_ps"
echo "comparator_m1_early_v = $&comparator_m1_early_v"
* first stage load, two in series
let id_now = abs(@n.xcomparator.xm3.nsg13_lv_pmos[ids])
let gds_now = @n.xcomparator.xm3.nsg13_lv_pmos[gds]
let gm_now = @n.xcomparator.xm3.nsg13_lv_pmos[gm] + @n.xcomparator.xm3.nsg13_lv_pmos[gmb]
let gds_lower = @n.xcomparator.xm4.nsg13_lv_pmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let comparator_m3_id_na = id_now*1e9
let comparator_m3_gout_ps = gds_now*1e12
let comparator_m3_early_v = id_now/gds_now
echo "comparator_m3_id_na = $&comparator_m3_id_na"
echo "comparator_m3_gout_ps = $&comparator_m3_gout_ps"
echo "comparator_m3_early_v = $&comparator_m3_early_v"
* NMOS follower
let id_now = abs(@n.xcomparator.xm8.nsg13_lv_nmos[ids])
let gds_now = @n.xcomparator.xm8.nsg13_lv_nmos[gds]
let comparator_m8_id_na = id_now*1e9
let comparator_m8_gout_ps = gds_now*1e12
let comparator_m8_early_v = id_now/gds_now
echo "comparator_m8_id_na = $&comparator_m8_id_na"
echo "comparator_m8_gout_ps = $&comparator_m8_gout_ps"
echo "comparator_m8_early_v = $&comparator_m8_early_v"
* PMOS follower
let id_now = abs(@n.xcomparator.xm9.nsg13_lv_pmos[ids])
let gds_now = @n.xcomparator.xm9.nsg13_lv_pmos[gds]
let comparator_m9_id_na = id_now*1e9
let comparator_m9_gout_ps = gds_now*1e12
let comparator_m9_early_v = id_now/gds_now
echo "comparator_m9_id_na = $&comparator_m9_id_na"
echo "comparator_m9_gout_ps = $&comparator_m9_gout_ps"
echo "comparator_m9_early_v = $&comparator_m9_early_v"
* decision cascode
let id_now = abs(@n.xcomparator.xm12.nsg13_lv_pmos[ids])
let gds_now = @n.xcomparator.xm12.nsg13_lv_pmos[gds]
let comparator_m12_id_na = id_now*1e9
let comparator_m12_gout_ps = gds_now*1e12
let comparator_m12_early_v = id_now/gds_now
echo "comparator_m12_id_na = $&comparator_m12_id_na"
echo "comparator_m12_gout_ps = $&comparator_m12_gout_ps"
echo "comparator_m12_early_v = $&comparator_m12_early_v"
* decision NMOS copy, four in series
let id_now = abs(@n.xcomparator.xm16a.nsg13_lv_nmos[ids])
let gds_now = @n.xcomparator.xm16a.nsg13_lv_nmos[gds]
let gm_now = @n.xcomparator.xm16a.nsg13_lv_nmos[gm] + @n.xcomparator.xm16a.nsg13_lv_nmos[gmb]
let gds_lower = @n.xcomparator.xm16b.nsg13_lv_nmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let comparator_m16a_id_na = id_now*1e9
let comparator_m16a_gout_ps = gds_now*1e12
let comparator_m16a_early_v = id_now/gds_now
echo "comparator_m16a_id_na = $&comparator_m16a_id_na"
echo "comparator_m16a_gout_ps = $&comparator_m16a_gout_ps"
echo "comparator_m16a_early_v = $&comparator_m16a_early_v"
* master unit
let id_now = abs(@n.xbias.xmp0.nsg13_lv_pmos[ids])
let gds_now = @n.xbias.xmp0.nsg13_lv_pmos[gds]
let bias_mp0_id_na = id_now*1e9
let bias_mp0_gout_ps = gds_now*1e12
let bias_mp0_early_v = id_now/gds_now
echo "bias_mp0_id_na = $&bias_mp0_id_na"
echo "bias_mp0_gout_ps = $&bias_mp0_gout_ps"
echo "bias_mp0_early_v = $&bias_mp0_early_v"
* master cascode
let id_now = abs(@n.xbias.xmpc0.nsg13_lv_pmos[ids])
let gds_now = @n.xbias.xmpc0.nsg13_lv_pmos[gds]
let bias_mpc0_id_na = id_now*1e9
let bias_mpc0_gout_ps = gds_now*1e12
let bias_mpc0_early_v = id_now/gds_now
echo "bias_mpc0_id_na = $&bias_mpc0_id_na"
echo "bias_mpc0_gout_ps = $&bias_mpc0_gout_ps"
echo "bias_mpc0_early_v = $&bias_mpc0_early_v"
* bit leg under its cascode
let id_now = abs(@n.xtrim_dac.xm23.nsg13_lv_pmos[ids])
let gds_now = @n.xtrim_dac.xm23.nsg13_lv_pmos[gds]
let gm_now = @n.xtrim_dac.xm23.nsg13_lv_pmos[gm] + @n.xtrim_dac.xm23.nsg13_lv_pmos[gmb]
let gds_lower = @n.xtrim_dac.xm22.nsg13_lv_pmos[gds]
let gds_now = gds_now*gds_lower/(gm_now + gds_now + gds_lower)
let trim_dac_m23_id_na = id_now*1e9
let trim_dac_m23_gout_ps = gds_now*1e12
let trim_dac_m23_early_v = id_now/gds_now
echo "trim_dac_m23_id_na = $&trim_dac_m23_id_na"
echo "trim_dac_m23_gout_ps = $&trim_dac_m23_gout_ps"
echo "trim_dac_m23_early_v = $&trim_dac_m23_early_v"
* dump mirror copy, thick oxide, drain on isum
let id_now = abs(@n.xtrim_dac.xm55.nsg13_hv_nmos[ids])
let gds_now = @n.xtrim_dac.xm55.nsg13_hv_nmos[gds]
let trim_dac_m55_id_na = id_now*1e9
let trim_dac_m55_gout_ps = gds_now*1e12
let trim_dac_m55_early_v = id_now/gds_now
echo "trim_dac_m55_id_na = $&trim_dac_m55_id_na"
echo "trim_dac_m55_gout_ps = $&trim_dac_m55_gout_ps"
echo "trim_dac_m55_early_v = $&trim_dac_m55_early_v"
.endc
.end
