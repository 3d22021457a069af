* normalizer_op: tail headroom with the input sum at 0.8 IB
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xout_load out_load out vdd 0 sg13g2_buf_1
* sum of 0.8 IB, unbalanced so the comparator has decided
I1 i1 0 5n
I2 i2 0 3n

.include benches/controls_idle.inc
* Hysteresis off: ngspice finds no DC operating point with it on. It acts only inside the
* comparator, after its input loop, and does not move the tail.
Rhyst hyst_en 0 1k

.control
* At slow on the extracted normalizer Newton, gmin and source stepping all fail here, and
* ngspice's 10 us transient fallback leaves isum unsettled; 3 ms lets it settle.
optran 1 1 1 1u 3m 0
op
let tail_vsd_mv = (v(vdd) - v(xnormalizer.tail))*1000
let isum_mv = v(isum)*1000
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "isum_mv = $&isum_mv"
.endc
.end
