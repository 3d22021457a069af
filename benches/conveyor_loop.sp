* conveyor_loop: regulated-cascode loop gain, broken at the amplifier input gate
.include benches/supply.inc

* BLOCKS, NORMALIZER AS THE LOAD WITH ISUM HELD AT 0.5 V
Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv xsense vlog vmean i1 i2 ibias vbpc vbn conveyor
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
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let start_phase = loop_phase[0]
if start_phase > 45 | start_phase < -135
  echo "conveyor_loop: loop gain at 1 Hz is not negative feedback (phase $&start_phase deg)"
  quit 1
end
let unity = -1
meas ac unity when loop_db=0 fall=1
if unity < 0
  echo "conveyor_loop: the loop gain never falls through 0 dB between 1 Hz and 100 MHz"
  quit 1
end
meas ac crossing_phase find loop_phase at=$&unity
let phase_margin_deg = 180 + crossing_phase
let unity_gain_khz = unity/1000
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_khz = $&unity_gain_khz"
echo "loop_gain_1hz_db = $&dc_gain_db"
.endc
.end
