* offset: thresholds with the inputs tied, before and after a successive search run by the deck
.param lev=20n span=2.5n ramp=0.5m
.param first_start=200u search_start={first_start+2*ramp+50u} second_start={search_start+0.95m}
.csparam span_now={span}
.csparam ramp_time={ramp}
.csparam first_time={first_start}
.csparam search_time={search_start}
.csparam second_time={second_start}
.csparam supply={vdd}

.include benches/supply.inc
.include benches/chain.inc
* INTEGRATION
* With gear integration the solver stalls as a code edge of the search begins at slow and fast
* (timestep too small, node vdd), since the trim DAC's dump mirror is thick oxide; trapezoidal
* integration goes through. With ngspice's default trtol of 7 it stalled at a comparator edge of
* one mismatch sample at tt; trtol = 1 keeps the time step small enough there.
.option method=trap trtol=1
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

Ienv 0 ienv dc {lev}
Renv ienv 0 1G
Cenv ienv 0 1p

* CONTROLS THROUGH 1 KOHM
* The deck stands in for the trim logic, with its bit timing and decision rule, because the
* logic's clock would cost about a minute a sample. The decode and startup decks trim through
* the logic itself. The search alters the code sources while the transient is stopped; each
* change is a PWL edge of 10 us (see the search below), and 1 kOhm with 10 nF at each code pin
* round it further. Edges of 1 us stalled the solver at the comparator edge that follows them
* in some mismatch samples.
Vd4 d4_drive 0 PWL(0 0 1 0)
Rd4 d4_drive d4 1k
Cd4 d4 0 10n
Vd3 d3_drive 0 PWL(0 0 1 0)
Rd3 d3_drive d3 1k
Cd3 d3 0 10n
Vd2 d2_drive 0 PWL(0 0 1 0)
Rd2 d2_drive d2 1k
Cd2 d2 0 10n
Vd1 d1_drive 0 PWL(0 0 1 0)
Rd1 d1_drive d1 1k
Cd1 d1 0 10n
Vd0 d0_drive 0 PWL(0 0 1 0)
Rd0 d0_drive d0 1k
Cd0 d0 0 10n
* The tie closes after the operating point, and the first sweep waits for the hold loop to
* settle from that step. Without the starting guess below, gmin and source stepping miss the
* operating point in some mismatch samples, and ngspice's 10 us transient fallback leaves isum
* more than 0.1 V off.
.nodeset v(isum)=0.5 v(vlog)=0.12 v(vmean)=0.12
Vtie tie_drive 0 PWL(0 0 20u 0 20.1u {vdd})
Rtie tie_drive tie 1k
* off at the operating point and during the search
Vhyst hyst_drive 0 PWL(0 0 {first_start-20u} 0 {first_start-19.9u} {vdd} {search_start-40u} {vdd} {search_start-39.9u} 0
+ {second_start+10u} 0 {second_start+10.1u} {vdd})
Rhyst hyst_drive hyst_en 1k

* TEST CURRENT INTO ISUM
* a sweep up from -span and back down before the search and after it, zero during the search
Itest 0 isum PWL(0 {-span} {first_start} {-span} {first_start+ramp} {span} {first_start+2*ramp} {-span}
+ {search_start-30u} 0 {second_start-10u} 0 {second_start} {-span} {second_start+50u} {-span}
+ {second_start+50u+ramp} {span} {second_start+50u+2*ramp} {-span})

.control
let half = supply/2
let bit_time = 6*31.25u
let code = vector(5)*0
let stop_time = second_time + 50u + 2*ramp_time

save v(data) v(ibias) v(d4) v(d3) v(d2) v(d1) v(d0) i(vsum) v(vlog) v(vmean)
* SEARCH, MSB FIRST: ONE TRIAL EVERY SIX CLOCK CYCLES, AS THE LOGIC DOES
* d4 is stored inverted, so its trial level is 0 and the others' is 1. Data high means too
* much DAC current, which clears the trial. Each code change is a PWL edge of 10 us that starts
* 1 us after the stop, so the solver meets it as a breakpoint. A DC source altered while the
* transient is stopped steps at the resume instead, and with the tracker's output mirror shorted
* the solver stalled just after such a step at fast.
* Ten steps: each bit's trial level at its start, then its decided level after six cycles.
let held = vector(5)*0
let step = 0
while step < 10
  let bit = 4 - floor(step/2)
  let keep = bit ne 4
  let trial_start = search_time + (4 - bit)*bit_time
  if step = 2*floor(step/2)
    stop when time > $&trial_start
    if bit = 4
      tran 5u $&stop_time
    else
      resume
    end
    delete all
    let level = keep*supply
  else
    let decision = trial_start + bit_time
    stop when time > $&decision
    resume
    delete all
    let code[bit] = keep
    if v(data)[length(v(data)) - 1] gt half
      let code[bit] = 1 - keep
    end
    let level = code[bit]*supply
  end
  let now = time[length(time) - 1]
  let edge = now + 1u
  let top = now + 11u
  let before = held[bit]
  if bit = 0
    alter @vd0[pwl] = [ 0 $&before $&edge $&before $&top $&level 1 $&level ]
  end
  if bit = 1
    alter @vd1[pwl] = [ 0 $&before $&edge $&before $&top $&level 1 $&level ]
  end
  if bit = 2
    alter @vd2[pwl] = [ 0 $&before $&edge $&before $&top $&level 1 $&level ]
  end
  if bit = 3
    alter @vd3[pwl] = [ 0 $&before $&edge $&before $&top $&level 1 $&level ]
  end
  if bit = 4
    alter @vd4[pwl] = [ 0 $&before $&edge $&before $&top $&level 1 $&level ]
  end
  let held[bit] = level
  let step = step + 1
end
resume

* THRESHOLDS OF BOTH SWEEPS
let ib = 10n + v(ibias)[length(v(ibias)) - 1]/1G
let slope = 2*span_now/ramp_time
let thresholds = vector(4)
let sweep = 0
while sweep < 2
  let start = first_time + sweep*(second_time + 50u - first_time)
  let turn = start + ramp_time
  let stop = turn + ramp_time
  let up_time = -1
  let down_time = -1
  meas tran up_time when v(data)=$&half rise=1 from=$&start to=$&turn
  meas tran down_time when v(data)=$&half fall=1 from=$&turn to=$&stop
  if up_time < 0 or down_time < 0
    echo "offset: no switching in sweep $&sweep"
    quit 1
  end
  let thresholds[2*sweep] = -span_now + slope*(up_time - start)
  let thresholds[2*sweep + 1] = span_now - slope*(down_time - turn)
  let sweep = sweep + 1
end

let before_pct = -100*(thresholds[0] + thresholds[1])/2/ib
let after_pct = -100*(thresholds[2] + thresholds[3])/2/ib
let hysteresis_pct = 100*(thresholds[2] - thresholds[3])/2/ib
let trim_code = 16*(1 - code[4]) + 8*code[3] + 4*code[2] + 2*code[1] + code[0]

* the code that reached the DAC must be the one the search chose
let last = length(time) - 1
let applied = 16*(v(d4)[last] lt half) + 8*(v(d3)[last] gt half) + 4*(v(d2)[last] gt half)
let applied = applied + 2*(v(d1)[last] gt half) + (v(d0)[last] gt half)
if applied ne trim_code
  echo "offset: the DAC holds code $&applied, the search chose $&trim_code"
  quit 1
end
echo "before_pct = $&before_pct"
echo "after_pct = $&after_pct"
echo "hysteresis_pct = $&hysteresis_pct"
echo "trim_code = $&trim_code"

* OPERATING THRESHOLD
* The threshold that a run of equal bits meets, with the tie open and the tracker settled on a DC
* envelope, is the trimmed one moved by the change of the normalizer's output when the tie opens
* and the level changes. That change is read from operating points at -span, where the comparator
* has decided, because a DC sweep through the trip does not converge here (Newton fails at the
* comparator's trip, as at the start). The start current holds the decision node at vdd in
* these operating points as at t = 0; the hysteresis is off and isum is held by the comparator's
* first stage, so that fixes only data.
let closed_time = first_time - 25u
let closed_sum = 1
meas tran closed_sum find i(vsum) at=$&closed_time
if closed_sum = 1
  echo "offset: no isum current before the first sweep"
  quit 1
end
set after_value = "$&after_pct"
set closed_value = "$&closed_sum"
set ib_value = "$&ib"

* Where Newton, gmin and source stepping fail, the transient operating point runs 20 ms, so the
* tracker capacitor settles, instead of ngspice's 10 us.
optran 1 1 1 1u 20m 0
alter ienv dc = 20n
op
let operating_20n_pct = $after_value + 100*(i(vsum) - $closed_value)/$ib_value
let follower_20n_mv = 1000*(v(vmean) - v(vlog))
echo "operating_20n_pct = $&operating_20n_pct"
echo "follower_20n_mv = $&follower_20n_mv"
set operating_low = "$&operating_20n_pct"

alter ienv dc = 200n
op
let operating_200n_pct = $after_value + 100*(i(vsum) - $closed_value)/$ib_value
let follower_200n_mv = 1000*(v(vmean) - v(vlog))
echo "operating_200n_pct = $&operating_200n_pct"
echo "follower_200n_mv = $&follower_200n_mv"

* worst of both levels, signed
let operating_pct = $operating_low
if abs(operating_200n_pct) > abs(operating_pct)
  let operating_pct = operating_200n_pct
end
echo "operating_pct = $&operating_pct"
.endc
.end
