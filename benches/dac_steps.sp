* dac_steps: trim DAC current at every code, comparator holding isum
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 dac_out d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Vdac dac_out isum 0
Xout_load out_load out vdd 0 sg13g2_buf_1
I1 i1 0 20n
I2 i2 0 20n

* HYSTERESIS OFF, AS DURING THE SEARCH
Vhyst hyst_drive 0 0
Rhyst hyst_drive hyst_en 1k

* CODE STAIRCASE, ONE CODE EVERY 100 US
* c = {~d4, d3, d2, d1, d0} counts from 0 to 31, so d4 starts high.
.param tcode=100u
Vd4 d4_drive 0 PULSE({vdd} 0 {16*tcode} 100n 100n {16*tcode-100n} {32*tcode})
Rd4 d4_drive d4 1k
Vd3 d3_drive 0 PULSE(0 {vdd} {8*tcode} 100n 100n {8*tcode-100n} {16*tcode})
Rd3 d3_drive d3 1k
Vd2 d2_drive 0 PULSE(0 {vdd} {4*tcode} 100n 100n {4*tcode-100n} {8*tcode})
Rd2 d2_drive d2 1k
Vd1 d1_drive 0 PULSE(0 {vdd} {2*tcode} 100n 100n {2*tcode-100n} {4*tcode})
Rd1 d1_drive d1 1k
Vd0 d0_drive 0 PULSE(0 {vdd} {tcode} 100n 100n {tcode-100n} {2*tcode})
Rd0 d0_drive d0 1k

* UT AT THE CORNER TEMPERATURE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

.control
* off switches at code 16: the isum side of bits 0 to 3 and the dump side of bit 4
save i(vdac) @n.xtrim_dac.xm73.nsg13_lv_pmos[ide] @n.xtrim_dac.xm75.nsg13_lv_pmos[ide] @n.xtrim_dac.xm77.nsg13_lv_pmos[ide] @n.xtrim_dac.xm79.nsg13_lv_pmos[ide] @n.xtrim_dac.xm82.nsg13_lv_pmos[ide]
save v(thermal) v(vdd) v(isum) v(xtrim_dac.dump)
save v(xtrim_dac.x0) v(xtrim_dac.x1) v(xtrim_dac.x2) v(xtrim_dac.x3) v(xtrim_dac.x4)
save v(xtrim_dac.o0) v(xtrim_dac.o1) v(xtrim_dac.o2) v(xtrim_dac.o3) v(xtrim_dac.o4)
tran 0.5u 3.2m

* DRAIN-SOURCE VOLTAGES OF THE DAC BRANCHES
* Each bit leg's source is the ladder seen from vdd down to the bottom of the leg. The R-2R split
* holds in any region, so only that composite's whole drop must saturate, and the same goes for
* the termination halves and the pedestal legs, which end on isum or the dump. The steering
* switches work in triode by design and are left out. The headroom is the smallest of these
* voltages in the settled part of any code, less 4 UT.
let ut = v(thermal)[0]
let mirror_diode = v(xtrim_dac.dump)
let mirror_copy = v(isum)
let isum_sources = v(vdd) - v(isum)
let dump_sources = v(vdd) - v(xtrim_dac.dump)
let leg_source0 = v(vdd) - v(xtrim_dac.x0)
let leg_source1 = v(vdd) - v(xtrim_dac.x1)
let leg_source2 = v(vdd) - v(xtrim_dac.x2)
let leg_source3 = v(vdd) - v(xtrim_dac.x3)
let leg_source4 = v(vdd) - v(xtrim_dac.x4)
let leg_cascode0 = v(xtrim_dac.x0) - v(xtrim_dac.o0)
let leg_cascode1 = v(xtrim_dac.x1) - v(xtrim_dac.o1)
let leg_cascode2 = v(xtrim_dac.x2) - v(xtrim_dac.o2)
let leg_cascode3 = v(xtrim_dac.x3) - v(xtrim_dac.o3)
let leg_cascode4 = v(xtrim_dac.x4) - v(xtrim_dac.o4)
* pointwise minimum over the devices
let branch_vds = mirror_diode
foreach device mirror_copy isum_sources dump_sources leg_source0 leg_source1 leg_source2 leg_source3 leg_source4 leg_cascode0 leg_cascode1 leg_cascode2 leg_cascode3 leg_cascode4
  let branch_vds = (branch_vds + $device - abs(branch_vds - $device))/2
end
let smallest_vds = 1e9

* STEPS AND HEADROOM, CODE BY CODE
let lsb = 0.4*10n/31
let code = 0
let previous = 0
let first = 0
let largest = -1e9
let smallest = 1e9
while code < 32
  let t_from = (code + 0.8)*100u
  let t_to = (code + 1)*100u - 1u
  let dac_now = 1
  meas tran dac_now avg i(vdac) from=$&t_from to=$&t_to
  let vds_now = 1
  meas tran vds_now min branch_vds from=$&t_from to=$&t_to
  let smallest_vds = min(smallest_vds, vds_now)
  if code = 0
    let first = dac_now
  else
    let step = (dac_now - previous)/lsb
    if step > largest
      let largest = step
    end
    if step < smallest
      let smallest = step
    end
  end
  let previous = dac_now
  let code = code + 1
end
let dac_headroom_mv = 1000*(smallest_vds - 4*ut)
let range_pct = (previous - first)/2/10n*100
let t_leak = 16.9*100u
let leak0 = 1
let leak1 = 1
let leak2 = 1
let leak3 = 1
let leak4 = 1
meas tran leak0 find @n.xtrim_dac.xm73.nsg13_lv_pmos[ide] at=$&t_leak
meas tran leak1 find @n.xtrim_dac.xm75.nsg13_lv_pmos[ide] at=$&t_leak
meas tran leak2 find @n.xtrim_dac.xm77.nsg13_lv_pmos[ide] at=$&t_leak
meas tran leak3 find @n.xtrim_dac.xm79.nsg13_lv_pmos[ide] at=$&t_leak
meas tran leak4 find @n.xtrim_dac.xm82.nsg13_lv_pmos[ide] at=$&t_leak
let leakage_pa = 1e12*max(max(max(abs(leak0), abs(leak1)), max(abs(leak2), abs(leak3))), abs(leak4))
echo "largest_step_lsb = $&largest"
echo "smallest_step_lsb = $&smallest"
echo "range_pct = $&range_pct"
echo "leakage_pa = $&leakage_pa"
echo "dac_headroom_mv = $&dac_headroom_mv"
.endc
.end
