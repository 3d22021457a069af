* bandwidth: ienv to isum at 20 nA, tracker in place, referred to 1 kHz
.include benches/supply.inc
.include benches/chain.inc
.include benches/trip_start.inc
Xstart xcomparator.dec trip_start
.include benches/controls_idle.inc
* Hysteresis off: ngspice finds no DC operating point with it on. It acts only inside the
* comparator, after its input loop.
Rhyst hyst_en 0 1k
Rtie tie 0 1k

Ienv 0 ienv dc 20n ac 1
Renv ienv 0 1G
Cenv ienv 0 1p

.control
save i(vsum)
ac dec 40 100 1meg
let gain = abs(i(vsum))
meas ac reference find gain at=1k
let edge = reference/sqrt(2)
let f3db = -1
meas ac f3db when gain=$&edge fall=1 from=1k
if f3db < 0
  echo "bandwidth: the response never falls 3 dB below its 1 kHz value"
  quit 1
end
let f3db_khz = f3db/1000
let reference_gain = reference
echo "f3db_khz = $&f3db_khz"
echo "gain_1khz = $&reference_gain"
.endc
.end
