* comparator: trip current, hysteresis and input voltage of the comparator on slow ramps into isum
.param span=1.5n ramp=3m start=0.1m
.param second={2*start + 2*ramp}
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xout_load out_load out vdd 0 sg13g2_buf_1

* TEST CURRENT INTO ISUM
* Up and back down at 1 nA/ms with hysteresis off, then again with it on. The decision delay
* moves both thresholds of a ramp outward alike, so the command takes it off by the first pair.
Itest 0 test PWL(0 {-span} {start} {-span} {start+ramp} {span} {start+2*ramp} {-span}
+ {second+start} {-span} {second+start+ramp} {span} {second+start+2*ramp} {-span})
Vtest test isum 0

* hysteresis off at the operating point and during the first ramps
Vhyst hyst_drive 0 PWL(0 0 {second} 0 {second+100n} {vdd})
Rhyst hyst_drive hyst_en 1k

.control
* Where Newton, gmin and source stepping fail, the transient operating point runs 3 ms
* instead of ngspice's 10 us, which leaves the input nodes unsettled.
optran 1 1 1 1u 3m 0
save v(out) v(isum) v(ibias) i(vtest) v(hyst_en)
tran 5u 12.4m
wrdata comparator.txt v(out) v(isum) v(ibias) i(vtest) v(hyst_en)
.endc
.end
