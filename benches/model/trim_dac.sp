* trim_dac: DAC current into isum at every code, isum held at the comparator's input voltage
* The command sets isum_rest from the comparator sweep.
.csparam supply_value={vdd}
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Vhold isum 0 {isum_rest}
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

.control
* c = {~d4, d3, d2, d1, d0} from 0 to 31
echo "code,idac" > trim_dac.csv
let code = 0
while code < 32
  let rest = code
  let level4 = supply_value*(1 - floor(rest/16))
  let rest = rest - 16*floor(rest/16)
  let level3 = supply_value*floor(rest/8)
  let rest = rest - 8*floor(rest/8)
  let level2 = supply_value*floor(rest/4)
  let rest = rest - 4*floor(rest/4)
  let level1 = supply_value*floor(rest/2)
  let level0 = supply_value*(rest - 2*floor(rest/2))
  alter vd4 dc = $&level4
  alter vd3 dc = $&level3
  alter vd2 dc = $&level2
  alter vd1 dc = $&level1
  alter vd0 dc = $&level0
  op
  let idac = i(vhold)
  echo "$&code,$&idac" >> trim_dac.csv
  let code = code + 1
end
.endc
.end
