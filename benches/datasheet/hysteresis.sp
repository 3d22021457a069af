* hysteresis: switching thresholds of the comparator, inputs tied, mid-scale code, two slow ramps
.param lev=20n span=2.5n ramp=10m
.param first_start=300u second_start={first_start+2*ramp+100u} stop_at={second_start+ramp+50u}
.csparam span_now={span}
.csparam ramp_time={ramp}
.csparam first_time={first_start}
.csparam second_time={second_start}
.csparam stop_time={stop_at}
.csparam supply={vdd}

.include benches/supply.inc
.include benches/chain.inc
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

Ienv 0 ienv dc {lev}
Renv ienv 0 1G
Cenv ienv 0 1p

.include benches/controls_idle.inc
* tie and hysteresis come on after the operating point, as in the offset deck
.nodeset v(isum)=0.5 v(vlog)=0.12 v(vmean)=0.12
Vtie tie_drive 0 PWL(0 0 20u 0 20.1u {vdd})
Rtie tie_drive tie 1k
Vhyst hyst_drive 0 PWL(0 0 {first_start-50u} 0 {first_start-49.9u} {vdd})
Rhyst hyst_drive hyst_en 1k

* TEST CURRENT INTO ISUM
* The second sweep ramps twice as fast as the first. The decision delay widens the loop in
* proportion to the slope, so the difference of the two widths is the delay's share at the
* faster ramp and half of it at the slower one.
Itest 0 isum PWL(0 {-span} {first_start} {-span} {first_start+ramp} {span} {first_start+2*ramp} {-span}
+ {second_start} {-span} {second_start+ramp/2} {span} {second_start+ramp} {-span})

.control
let half = supply/2
save v(data) v(ibias)
tran 10u $&stop_time

let ib = 10n + v(ibias)[length(v(ibias)) - 1]/1G
let widths = vector(2)
let midpoints = vector(2)
let sweep = 0
while sweep < 2
  let start = first_time
  let length_now = ramp_time
  if sweep = 1
    let start = second_time
    let length_now = ramp_time/2
  end
  let turn = start + length_now
  let stop = turn + length_now
  let slope = 2*span_now/length_now
  let up_time = -1
  let down_time = -1
  meas tran up_time when v(data)=$&half rise=1 from=$&start to=$&turn
  meas tran down_time when v(data)=$&half fall=1 from=$&turn to=$&stop
  if up_time < 0 or down_time < 0
    echo "hysteresis: no switching in sweep $&sweep"
    quit 1
  end
  let upper = -span_now + slope*(up_time - start)
  let lower = span_now - slope*(down_time - turn)
  let widths[sweep] = 100*(upper - lower)/ib
  let midpoints[sweep] = 100*(upper + lower)/2/ib
  let sweep = sweep + 1
end

let width_pct = widths[0]
let width_fast_pct = widths[1]
let delay_share_pct = 100*(widths[1] - widths[0])/widths[0]
let midpoint_pct = midpoints[0]
echo "width_pct = $&width_pct"
echo "width_fast_pct = $&width_fast_pct"
echo "delay_share_pct = $&delay_share_pct"
echo "midpoint_pct = $&midpoint_pct"
.endc
.end
