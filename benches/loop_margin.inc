* PHASE MARGIN OF THE VECTOR LOOP, SWEPT BY THE DECK'S AC ANALYSIS
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let start_phase = loop_phase[0]
if start_phase > 45 | start_phase < -135
  echo "$loop_name: loop gain at the lowest frequency is not negative feedback (phase $&start_phase deg)"
  quit 1
end
let unity = -1
meas ac unity when loop_db=0 fall=1
if unity < 0
  echo "$loop_name: the loop gain never falls through 0 dB in the sweep"
  quit 1
end
meas ac crossing_phase find loop_phase at=$&unity
let phase_margin_deg = 180 + crossing_phase
echo "phase_margin_deg = $&phase_margin_deg"
