* conveyor_loop: regulated-cascode loop gain, broken at the amplifier input gate
.include benches/supply.inc

* BLOCKS, NORMALIZER AS THE LOAD WITH ISUM HELD AT 0.5 V
Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv xsense log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Xtracker vdd 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vsum isum 0 0.5
Rtie tie 0 1k

* ENVELOPE
Ienv 0 ienv dc {ienv}
Renv ienv 0 1G
Cenv ienv 0 1p

* LOOP BREAK
Vbreak xsense ienv dc 0 ac 1

.control
save v(ienv) v(xsense)
ac dec 50 1 100meg
let loop = -v(ienv)/v(xsense)
set loop_name = conveyor_loop
.include benches/loop_margin.inc
let unity_gain_khz = unity/1000
let dc_gain_db = loop_db[0]
echo "unity_gain_khz = $&unity_gain_khz"
echo "loop_gain_1hz_db = $&dc_gain_db"
.endc
.end
