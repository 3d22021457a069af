* normalizer_point: output at the pattern's ones and zeros at 20 and 200 nA, against IB (I1 - I2)/(I1 + I2)
* rest voltage of the comparator input at each corner's supply (normalizer_op)
.param isum_rest = {vdd < 1.14 ? 0.62 : (vdd < 1.26 ? 0.48 : 0.30)}

Vsupply vdd 0 {vdd}
Xnormalizer vdd 0 i1 i2 isum vbp vbpc vbn normalizer
I1 i1 0 44.8n
I2 i2 0 20n
Vsum isum 0 {isum_rest}

* BIAS
* tail gate from a unit device on 10 nA, as in the bias tree; the normalizer leaves vbpc and vbn unused
Xunit vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
Iunit vbp 0 10n
Vbpc vbpc 0 {vdd - 0.55}
Vbn vbn 0 0.2

* TAIL CURRENT
* A copy of the tail device, its drain held at the tail's voltage, measures IB without touching the
* normalizer: the supply current would also count the output pair's gate tunnelling.
Xcopy copy vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
Vcopy copy copy_drain 0
Bcopy copy_drain 0 v=v(xnormalizer.tail)

.control
compose levels values 20n 200n
compose ratios values 2.24 0.45
let outputs = vector(4)
let errors = vector(4)
let n = 0
while n < 4
  let level = levels[floor(n/2)]
  let ratio = ratios[n - 2*floor(n/2)]
  let i1_now = ratio*level
  alter i2 dc = level
  alter i1 dc = i1_now
  op
  let ib = i(vcopy)
  let ideal = ib*(ratio - 1)/(ratio + 1)
  let outputs[n] = i(vsum)
  let errors[n] = 100*abs(i(vsum) - ideal)/ib
  let n = n + 1
end

* ones and zeros at 20 nA, then at 200 nA
let amplitude_20n = (outputs[0] - outputs[1])/2
let amplitude_200n = (outputs[2] - outputs[3])/2
let amplitude_spread_db = abs(20*log10(amplitude_200n/amplitude_20n))
let error_pct = vecmax(errors)
let amplitude_20n_na = amplitude_20n*1e9
let amplitude_200n_na = amplitude_200n*1e9
let error_20n_pct = max(errors[0], errors[1])
let error_200n_pct = max(errors[2], errors[3])
echo "amplitude_20n_na = $&amplitude_20n_na"
echo "amplitude_200n_na = $&amplitude_200n_na"
echo "amplitude_spread_db = $&amplitude_spread_db"
echo "error_20n_pct = $&error_20n_pct"
echo "error_200n_pct = $&error_200n_pct"
echo "error_pct = $&error_pct"
.endc
.end
