* startup: supply ramp from zero, bias settling, trim from enable at 1 ms
.param t_en=1m test_level=0
.csparam enable_time={t_en}
.csparam clock_period={tclk}
.csparam supply={vdd}

.include benches/powerup.inc
.include benches/digital.inc
* clock from three cycles before the enable; the logic idles under reset and synchroniser
* before it, and a running clock is the largest cost of the whole-slicer transient
Vgate clk_gate 0 PWL(0 0 {28.75*tclk} 0 {28.75*tclk+100n} 1)
.include circuits/slicer.spice

* slowest tie charge is at the lowest envelope
Ienv 0 ienv dc 4n
Renv ienv 0 1G
Cenv ienv 0 1p

Xdut vdd 0 ienv ibias clk rst_n trim_en test_tie data trim_done slicer
Xdata_load data_load data vdd 0 sg13g2_buf_1
Xdone_load done_load trim_done vdd 0 sg13g2_buf_1

.control
* XSPICE devices drop trtol to 1; the standard 7 keeps the analog step control
set xtrtol=7
save v(ibias) v(xdut.vbpc) v(xdut.vbn) v(trim_done) v(xdut.vmean) v(xdut.vlog)
tran 5u 3.05m

let index = vector(length(time))
let settle = 0
foreach node ibias xdut.vbpc xdut.vbn
  let final = -1
  meas tran final find v($node) at=0.95m
  if final < 0
    echo "startup: no final value on $node"
    quit 1
  end
  let outside = (abs(v($node) - final) gt 0.02*abs(final)) * (time lt 0.95m)
  let last = maximum(outside*index)
  if time[last] gt settle
    let settle = time[last]
  end
end

let half = supply/2
let done_time = -1
meas tran done_time when v(trim_done)=$&half rise=1 from=$&enable_time
if done_time < 0
  echo "startup: trim_done never rose"
  quit 1
end
let trim_cycles = (done_time - enable_time)/clock_period
let bias_settle_ms = settle*1000

* TRACKER AT THE TIE'S RELEASE
* The tie opens with trim_done; three cycles later vmean comes from the follower alone.
let release_time = done_time + 3*clock_period
let vmean_release = -1
let vlog_release = -1
meas tran vmean_release find v(xdut.vmean) at=$&release_time
meas tran vlog_release find v(xdut.vlog) at=$&release_time
if vmean_release < 0 or vlog_release < 0
  echo "startup: no tracker voltages at the tie's release"
  quit 1
end
let release_mv = 1000*(vmean_release - vlog_release)
echo "release_mv = $&release_mv"
echo "bias_settle_ms = $&bias_settle_ms"
echo "trim_cycles = $&trim_cycles"
.endc
.end
