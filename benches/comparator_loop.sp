* comparator_loop: input loop gain of the comparator, broken at the first-stage gate
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Xcomparator vdd 0 isum sense out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xout_load out_load out vdd 0 sg13g2_buf_1
I1 i1 0 20n
I2 i2 0 20n

* HOLD CURRENT
* A plain DC source, because the usual 1 GOhm and 1 pF would bleed about 0.5 nA from the hold
* current and add 1 pF to a node that carries 0.4 pF in the chip.
Ihold 0 isum dc {ihold}

* CONTROLS, HYSTERESIS OFF SO THE FOLLOWERS CARRY EXACTLY IHOLD
Vhyst hyst_drive 0 0
Rhyst hyst_drive hyst_en 1k
Rd4 d4 0 1k
Rd3 d3 0 1k
Rd2 d2 0 1k
Rd1 d1 0 1k
Rd0 d0 0 1k

* LOOP BREAK
Vbreak sense isum dc 0 ac 1

.control
save v(isum) v(sense)
* With 0.5 nA of hold current the followers nearly float and Newton can fail; ngspice then
* falls back to a transient operating point, which runs 3 ms here instead of its default 10 us.
optran 1 1 1 1u 3m 0
op
let isum_mv = v(isum)*1000
set isum_rest = "$&isum_mv"
ac dec 50 1 100meg
let loop = -v(isum)/v(sense)
set loop_name = comparator_loop
.include benches/loop_margin.inc
let unity_gain_khz = unity/1000
let dc_gain_db = loop_db[0]
echo "unity_gain_khz = $&unity_gain_khz"
echo "loop_gain_1hz_db = $&dc_gain_db"
echo "isum_mv = $isum_rest"
.endc
.end
