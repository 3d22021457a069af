* power: supply power with a 200 nA envelope from the operating point, averaged over 0.5 ms (16 clock cycles) after the trim
.param t_en=0.15m test_level=0
.csparam supply={vdd}

.include benches/supply.inc
.include benches/digital.inc
* clock from just before the enable, and running through the averaging window
Vgate clk_gate 0 PWL(0 0 {3.75*tclk} 0 {3.75*tclk+100n} 1)
.include circuits/slicer.spice

Ienv 0 ienv dc 200n
Renv ienv 0 1G
Cenv ienv 0 1p

Xdut vdd 0 ienv ibias clk rst_n trim_en test_tie data trim_done slicer
.include benches/trip_start.inc
Xstart xdut.xcomparator.dec trip_start
Xdata_load data_load data vdd 0 sg13g2_buf_1
Xdone_load done_load trim_done vdd 0 sg13g2_buf_1

.control
* XSPICE devices drop trtol to 1; the standard 7 keeps the analog step control
set xtrtol=7
save i(vsupply) v(trim_done)
tran 5u 2.5m
let half = supply/2
let done_time = -1
meas tran done_time when v(trim_done)=$&half rise=1
if done_time < 0 or done_time > 1.95m
  echo "power: trim not done by 1.95 ms"
  quit 1
end
meas tran supply_current avg i(vsupply) from=2m to=2.5m
let supply_uw = -supply_current*supply*1e6
echo "supply_uw = $&supply_uw"
.endc
.end
