* conveyor_startup: supply ramp from zero with the envelope on, time until I1 carries it
.csparam supply={vdd}
.include benches/powerup.inc

.include benches/chain.inc

* CONTROLS AT THEIR RESET STATE
Rtie tie 0 1k
Rhyst hyst_en 0 1k
.include benches/controls_idle.inc

* ENVELOPE, ON FROM TIME ZERO
Ienv 0 ienv dc {ienv}
Renv ienv 0 1G
Cenv ienv 0 1p

.control
save i(vi1) v(ienv)
tran 5u 2m

* settled once I1 stays within 2% of its final value and the input node below 0.65 V
let final = -1
meas tran final find i(vi1) at=2m
if final le 0
  echo "conveyor_startup: no current in the I1 copy at 2 ms"
  quit 1
end
let index = vector(length(time))
let outside = (abs(i(vi1) - final) gt 0.02*final) + (v(ienv) gt 0.65)
let last = maximum((outside gt 0)*index)
if last ge length(time) - 1
  echo "conveyor_startup: I1 still moving at 2 ms"
  quit 1
end
let settle_ms = time[last + 1]*1000
let i1_na = final*1e9
let input_mv = v(ienv)[length(time) - 1]*1000
echo "settle_ms = $&settle_ms"
echo "i1_na = $&i1_na"
echo "input_mv = $&input_mv"
.endc
.end
