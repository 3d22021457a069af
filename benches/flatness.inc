* FLATNESS RUN: PATTERN AT EACH LEVEL, AMPLITUDE FROM ISUM AT MID-BIT
.param lev=20n t0=1.2m
.csparam pattern_start={t0}
.csparam bit_time={bit}

.include benches/powerup.inc
.include benches/pattern.inc
.include benches/chain.inc

* tie closed for the first millisecond, so the tracker starts at the mean
Vtie tie_drive 0 PWL(0 {vdd} 1m {vdd} 1.0001m 0)
Rtie tie_drive tie 1k
Rhyst hyst_off 0 1k
.include benches/controls_idle.inc

.control
save i(vsum)
compose pattern values 1 1 1 1 0 0 1 0 1 1 0 0 1 0 0 0
compose levels values 20n 63n 200n 600n
let amplitudes = vector(nlevels)
let n = 0
while n < nlevels
  let level_now = levels[n]
  alterparam lev = $&level_now
  reset
  tran 5u 9.3m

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
  let n = n + 1
end

let spread = 20*log10(maximum(amplitudes)/minimum(amplitudes))
echo "amplitude_spread_db = $&spread"
.endc
