* flatness: normalized amplitude at 20, 63, 200 and 600 nA, from the operating point at the mean envelope
.param lev=20n t0=0.1m
.csparam pattern_start={t0}
.csparam bit_time={bit}

.include benches/supply.inc
.include benches/pattern.inc
.include benches/chain.inc
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

* INTEGRATION
* With gear integration the solver stalled at a comparator edge 2.1 ms into the 20 nA pattern at
* slow (timestep too small, node vdd). Trapezoidal integration with trtol = 1 runs through, as in
* the offset deck.
.option method=trap trtol=1

* CONTROLS THROUGH 1 KOHM
* Hysteresis is off at the operating point, as the logic leaves it at reset, and comes on at
* 20 us. The tracker settles at the operating point, so the tie stays open.
Rtie tie 0 1k
Vhyst hyst_drive 0 PWL(0 0 20u 0 20.1u {vdd})
Rhyst hyst_drive hyst_en 1k
.include benches/controls_idle.inc

.control
save i(vsum) v(ibias)
compose pattern values 1 1 1 1 0 0 1 0 1 1 0 0 1 0 0 0
compose levels values 20n 63n 200n 600n
let amplitudes = vector(4)
let thresholds = vector(4)
let n = 0
while n < 4
  let level_now = levels[n]
  alterparam lev = $&level_now
  reset
  tran 5u 8.2m

  let sum_ones = 0
  let sum_zeros = 0
  let count_ones = 0
  let count_zeros = 0
  let k = 4
  while k < 16
    let sample_time = pattern_start + (k + 0.5)*bit_time
    let current = 1
    meas tran current find i(vsum) at=$&sample_time
    if current = 1
      echo "flatness: no isum sample at bit $&k"
      quit 1
    end
    if pattern[k] = 1
      let sum_ones = sum_ones + current
      let count_ones = count_ones + 1
    else
      let sum_zeros = sum_zeros + current
      let count_zeros = count_zeros + 1
    end
    let k = k + 1
  end
  let amplitudes[n] = (sum_ones/count_ones - sum_zeros/count_zeros)/2
  let amplitude_na = amplitudes[n]*1e9
  echo "amplitude_$&n = $&amplitude_na"

  * centre of the eye, which a balanced pattern holds at zero where the tracker averages the log
  let ib = 10n + v(ibias)[length(v(ibias)) - 1]/1G
  let thresholds[n] = 100*(sum_ones/count_ones + sum_zeros/count_zeros)/2/ib
  let threshold_pct = thresholds[n]
  echo "threshold_$&n = $&threshold_pct"
  let n = n + 1
end

* 20 to 200 nA, then with 600 nA
let low_levels = amplitudes[0,2]
let spread = 20*log10(maximum(low_levels)/minimum(low_levels))
let spread_600 = 20*log10(maximum(amplitudes)/minimum(amplitudes))
echo "amplitude_spread_db = $&spread"
echo "amplitude_spread_600_db = $&spread_600"

* threshold shift from 20 nA, in % of IB
let threshold_shift_pct = thresholds[2] - thresholds[0]
let threshold_shift_600_pct = thresholds[3] - thresholds[0]
echo "threshold_shift_pct = $&threshold_shift_pct"
echo "threshold_shift_600_pct = $&threshold_shift_600_pct"
.endc
.end
