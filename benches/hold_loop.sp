* hold_loop: drain hold loop gain of the log device, broken at the hold amplifier's input gate
.include benches/supply.inc

* BLOCKS, NORMALIZER AS THE LOAD WITH ISUM HELD AT 0.5 V
Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain drain_sense vlog vmean i1 i2 ibias vbpc vbn conveyor
Xtracker vdd 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vsum isum 0 0.5

* TIE SWITCH, CLOSED OR OPEN
* Closed, it puts the tracker's 10 pF on vlog, which is the hard case of this loop.
Vtie tie_drive 0 {tie*vdd}
Rtie tie_drive tie 1k

* ENVELOPE
Ienv 0 ienv dc {ienv}
Renv ienv 0 1G
Cenv ienv 0 1p

* LOOP BREAK
Vbreak drain_sense log_drain dc 0 ac 1

.control
save v(log_drain) v(drain_sense)
ac dec 50 0.1 100meg
let loop = -v(log_drain)/v(drain_sense)
set loop_name = hold_loop
.include benches/loop_margin.inc
let unity_gain_khz = unity/1000
let dc_gain_db = loop_db[0]
echo "unity_gain_khz = $&unity_gain_khz"
echo "loop_gain_low_db = $&dc_gain_db"
.endc
.end
