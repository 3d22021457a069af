* tracker_loop: follower loop gain broken at the inverting input, the time constant, the offset and the follower's headroom
.param ienv=20n
.include benches/supply.inc

* BLOCKS, NORMALIZER AS THE LOAD WITH ISUM HELD AT 0.5 V
Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Xtracker vdd 0 vlog vmean fb tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vsum isum 0 0.5
Rtie tie 0 1k

* ENVELOPE WITH A 20% STEP AT 100 US FOR THE TRANSIENT
Ienv 0 ienv dc {ienv} pwl(0 {ienv} 100u {ienv} 100.1u {1.2*ienv})
Renv ienv 0 1G
Cenv ienv 0 1p

* UT AT THE CORNER TEMPERATURE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

* LOOP BREAK
Vbreak fb vmean dc 0 ac 1

.control
save v(vmean) v(fb) v(vlog) v(thermal) v(xtracker.tail) v(xtracker.mirror) v(xtracker.hold) v(xtracker.drive)
op

* HEADROOM OF THE PAIR AND THE MIRROR
* Each stack counts as one device from its top drain to its bottom source. The follower
* and its sink are left out: the loop corrects them, and the sink cannot have 4 UT with
* vmean at 45 mV, so its VDS is printed on its own.
let ut = v(thermal)
let pair_vlog = v(xtracker.tail) - v(xtracker.mirror)
let pair_fb = v(xtracker.tail) - v(xtracker.hold)
let mirror_diode = v(xtracker.mirror)
let mirror_copy = v(xtracker.hold)
let smallest = min(min(pair_vlog, pair_fb), min(mirror_diode, mirror_copy))
let follower_headroom_mv = (smallest - 4*ut)*1000
let sink_vds_mv = v(xtracker.drive)*1000
echo "follower_headroom_mv = $&follower_headroom_mv"
echo "sink_vds_mv = $&sink_vds_mv"

ac dec 50 1m 1meg
let loop = -v(vmean)/v(fb)
set loop_name = tracker_loop
.include benches/loop_margin.inc
let unity_gain_hz = unity
echo "unity_gain_hz = $&unity_gain_hz"

* The follower settles to vlog plus its offset, so the final value is the
* new vlog plus the offset measured before the step.
tran 2u 6.1m
meas tran vlog_before find v(vlog) at=90u
meas tran vmean_before find v(vmean) at=90u
meas tran vlog_after find v(vlog) at=6.1m
let target = vmean_before + 0.632*(vlog_after - vlog_before)
let crossing = -1
meas tran crossing when v(vmean)=$&target rise=1 from=100u
if crossing < 0
  echo "tracker_loop: vmean does not reach 63% of the step within 6 ms"
  quit 1
end
let tau_ms = (crossing - 100u)*1000
let offset_mv = (vmean_before - vlog_before)*1000
echo "tau_ms = $&tau_ms"
echo "offset_mv = $&offset_mv"
.endc
.end
