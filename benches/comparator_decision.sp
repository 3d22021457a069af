* comparator_decision: decision branch headroom at the trip point, decision time at half an LSB
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vcomparator vdd vdd_comparator 0
Xcomparator vdd_comparator 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xout_load out_load out vdd 0 sg13g2_buf_1
I1 i1 0 20n
I2 i2 0 20n

.include benches/controls_idle.inc
* hysteresis off, as during a trial of the search
Rhyst hyst_en 0 1k

* TEST CURRENT INTO ISUM
* One source with 1 GOhm, as two PWL parts that the control section sets for each run: a ramp
* up and back down, and steps of +/- swing followed by +/- overdrive around the centre.
.param centre=0.5n span=2.5n ramp=2m swing=0 overdrive=0 tedge=200n
Iramp 0 isum PWL(0 {centre-span} 0.1m {centre-span} {0.1m+ramp} {centre+span} {0.1m+2*ramp} {centre-span})
Istep 0 isum PWL(0 {-swing} 200u {-swing} {200u+tedge} {overdrive} 450u {overdrive} {450u+tedge} {swing}
+ 650u {swing} {650u+tedge} {-overdrive})
Rtest isum 0 1G

* UT AT THE CORNER TEMPERATURE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

.control
* Where Newton, gmin and source stepping fail (slow), the transient operating point runs 3 ms
* instead of ngspice's 10 us, which leaves the input nodes unsettled.
optran 1 1 1 1u 3m 0

* TRIP CURRENT
* ngspice's DC sweep does not converge through the trip, and its transient fallback lands off
* the curve there. The trip is the midpoint of the crossings on a slow ramp up and back down,
* which cancels the delay: first 2.5 nA/ms over -2 to 3 nA, then 0.1 nA/ms over +/- 0.3 nA.
save v(out) v(thermal) v(vdd) v(vdd_comparator) v(xcomparator.dec) v(xcomparator.dc) v(xcomparator.n1)
tran 2u 4.1m
let half = v(vdd)[0]/2
set half_level = "$&half"
let up = -1
let down = -1
meas tran up when v(out)=$&half rise=1 from=0.1m to=2.1m
meas tran down when v(out)=$&half fall=1 from=2.1m to=4.1m
if up < 0 | down < 0
  echo "comparator_decision: out does not cross on the coarse ramp"
  quit 1
end
let coarse = 0.5n + ((up - 0.1m) - (down - 2.1m))*2.5n/2m
set coarse_trip = "$&coarse"

alterparam centre = $coarse_trip
alterparam span = 0.3n
alterparam ramp = 6m
reset
tran 5u 12.1m
let up = -1
let down = -1
meas tran up when v(out)=$half_level rise=1 from=0.1m to=6.1m
meas tran down when v(out)=$half_level fall=1 from=6.1m to=12.1m
if up < 0 | down < 0
  echo "comparator_decision: out does not cross on the fine ramp"
  quit 1
end
let trip = $coarse_trip + ((up - 0.1m) - (down - 6.1m))*0.3n/6m
set trip_level = "$&trip"
let trip_na = trip*1e9

* HEADROOM OF THE DECISION BRANCH AT THE TRIP
* Read where n1 crosses half the supply on the fine ramp, with dec at the trip of the inverter
* that follows it. The NMOS copy is a stack of units on one gate, so its drain-source voltage is
* that of the whole stack.
let ut = v(thermal)[0]
let pmos_vsd = v(vdd_comparator) - v(xcomparator.dc)
let cascode_vsd = v(xcomparator.dc) - v(xcomparator.dec)
let nmos_vds = v(xcomparator.dec)
let cross_up = -1
let cross_down = -1
meas tran cross_up when v(xcomparator.n1)=$half_level rise=1 from=0.1m to=6.1m
meas tran cross_down when v(xcomparator.n1)=$half_level fall=1 from=6.1m to=12.1m
if cross_up < 0 | cross_down < 0
  echo "comparator_decision: n1 does not cross on the fine ramp"
  quit 1
end
let smallest = 1
let dec_trip = 0
foreach crossing cross_up cross_down
  let at_crossing = $crossing
  let pmos_copy = -1
  let cascode = -1
  let nmos_copy = -1
  meas tran pmos_copy find pmos_vsd at=$&at_crossing
  meas tran cascode find cascode_vsd at=$&at_crossing
  meas tran nmos_copy find nmos_vds at=$&at_crossing
  if pmos_copy < 0 | cascode < 0 | nmos_copy < 0
    echo "comparator_decision: no branch voltage at the crossing of n1"
    quit 1
  end
  let smallest = min(smallest, min(min(pmos_copy, cascode), nmos_copy) - 4*ut)
  let dec_trip = dec_trip + nmos_copy/2
end
let headroom_mv = smallest*1000
let dec_trip_mv = dec_trip*1000
echo "trip_na = $&trip_na"
echo "dec_trip_mv = $&dec_trip_mv"
echo "headroom_mv = $&headroom_mv"

* DECISION AT HALF AN LSB, AFTER 2 NA OF THE OPPOSITE SIGN
let half_lsb = 0.4*10n/31/2
alterparam centre = $trip_level
alterparam span = 0
alterparam swing = 2n
alterparam overdrive = $&half_lsb
reset
save v(out) i(vcomparator)
tran 0.5u 0.9m
let cycle = 31.25u
let rise_from = 200u + 100n
let fall_from = 650u + 100n
let rise_time = -1
let fall_time = -1
meas tran rise_time when v(out)=$half_level rise=1 from=$&rise_from to=450u
meas tran fall_time when v(out)=$half_level fall=1 from=$&fall_from
if rise_time < 0 | fall_time < 0
  echo "comparator_decision: no decision within 8 cycles at half an LSB"
  quit 1
end
let rise_cycles = (rise_time - rise_from)/cycle
let fall_cycles = (fall_time - fall_from)/cycle
let decision_cycles = max(rise_cycles, fall_cycles)

* SUPPLY CURRENT, SETTLED 2 NA EITHER SIDE OF THE TRIP
let below = -1
let above = -1
meas tran below avg i(vcomparator) from=150u to=200u
meas tran above avg i(vcomparator) from=600u to=650u
if below <= 0 | above <= 0
  echo "comparator_decision: no supply current"
  quit 1
end
let supply_na = max(below, above)*1e9

echo "rise_cycles = $&rise_cycles"
echo "fall_cycles = $&fall_cycles"
echo "decision_cycles = $&decision_cycles"
echo "supply_na = $&supply_na"
.endc
.end
