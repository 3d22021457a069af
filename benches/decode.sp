* decode: 0xF2C8 at 2 kb/s and 80% depth, from the operating point at the mean envelope, after the trim
.param lev={ienv} t0=2.1m t_en=0.15m test_level=0
.csparam pattern_start={t0}
.csparam bit_time={bit}
.csparam supply={vdd}

.include benches/supply.inc
.include benches/digital.inc
* clock from just before the enable to after the search; a running clock is the largest cost
* of the whole-slicer transient
Vgate clk_gate 0 PWL(0 0 {3.75*tclk} 0 {3.75*tclk+100n} 1 {65.75*tclk} 1 {65.75*tclk+100n} 0)
.include circuits/slicer.spice
.include benches/pattern.inc

Xdut vdd 0 ienv ibias clk rst_n trim_en test_tie data trim_done slicer
.include benches/trip_start.inc
Xstart xdut.xcomparator.dec trip_start
Xdata_load data_load data vdd 0 sg13g2_buf_1
Xdone_load done_load trim_done vdd 0 sg13g2_buf_1

.control
* XSPICE devices drop trtol to 1; the standard 7 keeps the analog step control
set xtrtol=7
save v(data) v(trim_done)
tran 5u 10.2m

compose pattern values 1 1 1 1 0 0 1 0 1 1 0 0 1 0 0 0
let errors = 0
let k = 0
while k < 16
  let sample_time = pattern_start + (k + 0.5)*bit_time
  let level = -1
  meas tran level find v(data) at=$&sample_time
  if level < 0
    let errors = errors + 1
  else
    let decoded = level gt supply/2
    if decoded ne pattern[k]
      let errors = errors + 1
    end
  end
  let k = k + 1
end

let done_level = -1
meas tran done_level find v(trim_done) at=$&pattern_start
let trimmed = done_level gt supply/2
echo "bit_errors = $&errors"
echo "trimmed_before_pattern = $&trimmed"
.endc
.end
