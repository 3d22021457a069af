* tracker: follower offset at 20 and 200 nA, and its time constant on a 20% step of the envelope at 20 nA
* The command sets isum_rest from the comparator sweep.
.param level=20n
* The normalizer's output current through Vhold crosses zero while the tracker follows the
* step, and at the project's abstol of 1 fA the solver stalls there at fast (timestep too
* small on the Vhold branch). Only vlog and vmean are read here, so 10 fA serves.
.option abstol=1e-14
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Xtracker vdd 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vhold isum 0 {isum_rest}
Rtie tie 0 1k

Ienv 0 ienv dc {level} pwl(0 {level} 100u {level} 100.1u {1.2*level})
Renv ienv 0 1G
Cenv ienv 0 1p

.control
echo "level,vlog,vmean" > tracker.csv
compose levels values 20n 200n
let n = 0
while n < 2
  let level_now = levels[n]
  alter ienv dc = level_now
  op
  let vlog_now = v(vlog)
  let vmean_now = v(vmean)
  echo "$&level_now,$&vlog_now,$&vmean_now" >> tracker.csv
  let n = n + 1
end

alter ienv dc = 20n
save v(vlog) v(vmean)
tran 2u 4.1m
wrdata tracker_step.txt v(vlog) v(vmean)
.endc
.end
