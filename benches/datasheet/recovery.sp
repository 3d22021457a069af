* recovery: 0xF2C8 three times at 80% depth, the envelope stepping by 20 dB after the first 16 bits
.param lev={ienv} ratio=10 t0=2.1m t_en=0.15m test_level=0
.param bit=500u edge=20u mean_ratio={sqrt(0.2)}
.csparam pattern_start={t0}
.csparam bit_time={bit}
.csparam supply={vdd}

.include benches/supply.inc
.include benches/digital.inc
Vgate clk_gate 0 PWL(0 0 {3.75*tclk} 0 {3.75*tclk+100n} 1 {65.75*tclk} 1 {65.75*tclk+100n} 0)
.include circuits/slicer.spice

* ENVELOPE
* The bench's generator is the product of the pattern (1 for a one, 0.2 for a zero) and the
* level, which steps by the ratio at the start of bit 16 with the same 20 us edge.
Vunit unit 0 PWL(0 {mean_ratio} {t0} {mean_ratio} {t0+edge} 1 {t0+4*bit} 1 {t0+4*bit+edge} 0.2
+ {t0+6*bit} 0.2 {t0+6*bit+edge} 1 {t0+7*bit} 1 {t0+7*bit+edge} 0.2 {t0+8*bit} 0.2
+ {t0+8*bit+edge} 1 {t0+10*bit} 1 {t0+10*bit+edge} 0.2 {t0+12*bit} 0.2 {t0+12*bit+edge} 1
+ {t0+13*bit} 1 {t0+13*bit+edge} 0.2 {t0+16*bit} 0.2 {t0+16*bit+edge} 1 {t0+20*bit} 1
+ {t0+20*bit+edge} 0.2 {t0+22*bit} 0.2 {t0+22*bit+edge} 1 {t0+23*bit} 1 {t0+23*bit+edge} 0.2
+ {t0+24*bit} 0.2 {t0+24*bit+edge} 1 {t0+26*bit} 1 {t0+26*bit+edge} 0.2 {t0+28*bit} 0.2
+ {t0+28*bit+edge} 1 {t0+29*bit} 1 {t0+29*bit+edge} 0.2 {t0+32*bit} 0.2 {t0+32*bit+edge} 1
+ {t0+36*bit} 1 {t0+36*bit+edge} 0.2 {t0+38*bit} 0.2 {t0+38*bit+edge} 1 {t0+39*bit} 1
+ {t0+39*bit+edge} 0.2 {t0+40*bit} 0.2 {t0+40*bit+edge} 1 {t0+42*bit} 1 {t0+42*bit+edge} 0.2
+ {t0+44*bit} 0.2 {t0+44*bit+edge} 1 {t0+45*bit} 1 {t0+45*bit+edge} 0.2 {t0+48*bit} 0.2)
Vlevel level 0 PWL(0 {lev} {t0+16*bit} {lev} {t0+16*bit+edge} {lev*ratio})
Benv 0 ienv I = v(unit)*v(level)
Renv ienv 0 1G
Cenv ienv 0 1p

Xdut vdd 0 ienv ibias clk rst_n trim_en test_tie data trim_done slicer
.include benches/trip_start.inc
Xstart xdut.xcomparator.dec trip_start
Xdata_load data_load data vdd 0 sg13g2_buf_1
Xdone_load done_load trim_done vdd 0 sg13g2_buf_1

.control
set xtrtol=7
save v(data) v(trim_done)
let stop_time = pattern_start + 48*bit_time
tran 5u $&stop_time

compose pattern values 1 1 1 1 0 0 1 0 1 1 0 0 1 0 0 0
let errors_before = 0
let errors_after = 0
let recovery_bits = 0
let k = 0
while k < 48
  let sample_time = pattern_start + (k + 0.5)*bit_time
  let level = -1
  meas tran level find v(data) at=$&sample_time
  let wrong = 1
  if level >= 0
    let decoded = level gt supply/2
    let wrong = decoded ne pattern[k % 16]
  end
  if wrong
    if k < 16
      if k >= 4
        let errors_before = errors_before + 1
      end
    else
      let errors_after = errors_after + 1
      let recovery_bits = k - 15
    end
  end
  let k = k + 1
end
echo "errors_before = $&errors_before"
echo "errors_after = $&errors_after"
echo "recovery_bits = $&recovery_bits"
.endc
.end
