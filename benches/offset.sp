* offset: thresholds with the inputs tied, before and after the trim
.param lev=20n t_en=1.45m test_level={vdd} span=2.5n ramp=0.5m
.param first_up=0.3m second_up=2.7m
.csparam span_now={span}
.csparam ramp_time={ramp}
.csparam ramp_starts={first_up}
.csparam second_ramp={second_up}
.csparam supply={vdd}

.include benches/powerup.inc
.include benches/digital.inc
* clock for the test_tie synchroniser and for the search; a running clock is the
* largest cost of the whole-slicer transient
Vgate clk_gate 0 PWL(0 1 {3.75*tclk} 1 {3.75*tclk+100n} 0 {45.75*tclk} 0 {45.75*tclk+100n} 1
+ {82.75*tclk} 1 {82.75*tclk+100n} 0)
.include benches/chain.inc
.include circuits/trim_logic.spice
Xlogic vdd 0 clk rst_n trim_en test_tie data d4 d3 d2 d1 d0 tie hyst_off trim_done trim_logic
Xdone_load done_load trim_done vdd 0 sg13g2_buf_1

Ienv 0 ienv dc {lev}
Renv ienv 0 1G
Cenv ienv 0 1p

* test current into isum: up and down before the trim, zero during it, up and down after it
Itest 0 isum PWL(0 {-span} {first_up} {-span} {first_up+ramp} {span} {first_up+2*ramp} {-span}
+ {first_up+2*ramp+100u} 0 {second_up-100u} 0 {second_up} {-span} {second_up+ramp} {span}
+ {second_up+2*ramp} {-span})

.control
* XSPICE devices drop trtol to 1; the standard 7 keeps the analog step control
set xtrtol=7
save v(data) v(trim_done) v(ibias)
tran 5u 3.7m

let half = supply/2
let slope = 2*span_now/ramp_time
let ib = 10n + v(ibias)[length(v(ibias))-1]/1G

let start = ramp_starts
let turn = start + ramp_time
let stop = turn + ramp_time
let up_time = -1
let down_time = -1
meas tran up_time when v(data)=$&half rise=1 from=$&start to=$&turn
meas tran down_time when v(data)=$&half fall=1 from=$&turn to=$&stop
if up_time < 0 or down_time < 0
  echo "offset: no switching before the trim"
  quit 1
end
let up_before = -span_now + slope*(up_time - start)
let down_before = span_now - slope*(down_time - turn)

let done_level = -1
meas tran done_level find v(trim_done) at=$&second_ramp
if done_level < half
  echo "offset: trim not done before the second sweep"
  quit 1
end
let start = second_ramp
let turn = start + ramp_time
let stop = turn + ramp_time
let up_time = -1
let down_time = -1
meas tran up_time when v(data)=$&half rise=1 from=$&start to=$&turn
meas tran down_time when v(data)=$&half fall=1 from=$&turn to=$&stop
if up_time < 0 or down_time < 0
  echo "offset: no switching after the trim"
  quit 1
end
let up_after = -span_now + slope*(up_time - start)
let down_after = span_now - slope*(down_time - turn)

let before_pct = -100*(up_before + down_before)/2/ib
let after_pct = -100*(up_after + down_after)/2/ib
let hysteresis_pct = 100*(up_after - down_after)/2/ib
echo "before_pct = $&before_pct"
echo "after_pct = $&after_pct"
echo "hysteresis_pct = $&hysteresis_pct"
.endc
.end
