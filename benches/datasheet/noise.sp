* noise: input-referred current noise of the chain at 20 nA, from .noise at the operating point
.include benches/supply.inc
.include benches/chain.inc
.include benches/controls_idle.inc
* current probe on the isum ammeter; 1 V at the probe is 1 A into the comparator
Hprobe probe 0 Vsum 1
Rtie tie 0 1k
Rhyst hyst_en 0 1k
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start

Ienv 0 ienv dc 20n ac 1
Renv ienv 0 1G
Cenv ienv 0 1p

.control
* The output is the normalizer's current into the comparator, referred back through the
* gain from ienv; the comparator's own noise is not in it. Below the tracker's corner the chain rejects the envelope,
* so the band starts at 100 Hz.
noise v(probe) Ienv dec 20 10 100k
* inoise_spectrum is a density in A/sqrt(Hz)
setplot noise1
let f = frequency
let density = inoise_spectrum
let n = length(f)
let total = 0
let density_1k = 0
let k = 1
while k < n
  if f[k] > 100 and f[k] <= 20k
    let total = total + (density[k]^2 + density[k-1]^2)/2*(f[k] - f[k-1])
  end
  if f[k-1] < 1k and f[k] >= 1k
    let density_1k = density[k-1] + (density[k] - density[k-1])*(1k - f[k-1])/(f[k] - f[k-1])
  end
  let k = k + 1
end
let density_1k_pa = density_1k*1e12
let input_rms_pa = sqrt(total)*1e12
echo "input_noise_density_1k_pa = $&density_1k_pa"
echo "input_noise_rms_pa = $&input_rms_pa"
.endc
.end
