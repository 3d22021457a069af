* transfer: normalizer output against I1 and I2, comparator as the load
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum_out ibias vbpc vbn normalizer
Vsum isum_out isum 0
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xout_load out_load out vdd 0 sg13g2_buf_1
I1 i1 0 20n
I2 i2 0 20n

.include benches/controls_idle.inc
* Hysteresis off: ngspice finds no DC operating point with it on. It acts only inside the
* comparator, after its input loop.
Rhyst hyst_en 0 1k

.control
* Points next to the comparator's trip can fail Newton, gmin and source stepping; their
* transient operating point runs 3 ms instead of ngspice's 10 us, which does not settle.
optran 1 1 1 1u 3m 0
echo "level,i1,i2,isum,ib" > transfer.csv
compose levels values 20n 63n 200n
let n = 0
while n < 3
  let level_now = levels[n]
  let first = level_now/10
  let last = level_now*10
  let step = level_now/20
  alter i2 dc = level_now
  dc i1 $&first $&last $&step
  let isum_out = i(vsum)
  let ib = 10n + v(ibias)/1G
  let k = 0
  while k < length(isum_out)
    let i1_now = first + k*step
    let isum_now = isum_out[k]
    let ib_now = ib[k]
    echo "$&level_now,$&i1_now,$&level_now,$&isum_now,$&ib_now" >> transfer.csv
    let k = k + 1
  end
  let n = n + 1
end
.endc
.end
