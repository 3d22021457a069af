* leakage: copy currents with no envelope, and the tie switch and tracker hold node, from the operating point
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain log_drain vlog vmean i1_copy i2_copy ibias vbpc vbn conveyor
Vi1 i1 i1_copy 0
Vi2 i2 i2_copy 0
Xtracker vdd 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xdata_buffer data out vdd 0 sg13g2_buf_1
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start
Xdata_load data_load data vdd 0 sg13g2_buf_1
.include benches/controls_idle.inc
Rtie tie 0 1k
Rhyst hyst_en 0 1k

Ienv 0 ienv dc 0
Renv ienv 0 1G
Cenv ienv 0 1p

.control
let i1_zero_pa = 0
let i2_zero_pa = 0
let tie_zero_pa = 0
let vlog_zero_mv = 0

* NO ENVELOPE
op
let i1_zero_pa = i(vi1)*1e12
let i2_zero_pa = i(vi2)*1e12
let tie_zero_pa = @n.xtracker.xmt.nsg13_hv_nmos[ids]*1e12
let vlog_zero_mv = v(vlog)*1000

* 4 NA, THE FLOOR OF THE INPUT RANGE
alter Ienv dc = 4n
op
let i1_4n_pa = i(vi1)*1e12
let i2_4n_pa = i(vi2)*1e12
let tie_4n_pa = @n.xtracker.xmt.nsg13_hv_nmos[ids]*1e12
let offset_4n_mv = (v(vmean) - v(vlog))*1000
echo "i1_zero_pa = $&i1_zero_pa"
echo "i2_zero_pa = $&i2_zero_pa"
echo "tie_zero_pa = $&tie_zero_pa"
echo "vlog_zero_mv = $&vlog_zero_mv"
echo "i1_4n_pa = $&i1_4n_pa"
echo "i2_4n_pa = $&i2_4n_pa"
echo "tie_4n_pa = $&tie_4n_pa"
echo "tracker_offset_4n_mv = $&offset_4n_mv"
.endc
.end
