* devices: gate and source coupling of the chain's matched devices at 20 nA, and the input diode's law
* The command puts the drawn sizes of each device ahead of this deck as parameters.
* The wide PMOS loses DC convergence at the project's abstol of 1 fA, and every current here is
* a nanoamp or more, so 1 pA is taken.
.option abstol=1e-12
.param vds=0.3
.csparam supply_value={vdd}

Vsupply vdd 0 {vdd}

* CONVEYOR NMOS, BULK AT VSS
Xlog dlog glog slog 0 sg13_lv_nmos w={log_w} l={log_l} ng={log_ng}
Vdlog dlog 0 {vds}
Vglog glog 0 0.3
Vslog slog 0 0
Xcopy dcopy gcopy scopy 0 sg13_lv_nmos w={copy_w} l={copy_l} ng={copy_ng}
Vdcopy dcopy 0 {vds}
Vgcopy gcopy 0 0.3
Vscopy scopy 0 0
Xmean dmean gmean smean 0 sg13_lv_nmos w={mean_w} l={mean_l} ng={mean_ng}
Vdmean dmean 0 {vds}
Vgmean gmean 0 0.3
Vsmean smean 0 0

* NORMALIZER PMOS, BULK AT VDD
Xdiode ddiode gdiode sdiode vdd sg13_lv_pmos w={diode_w} l={diode_l} ng={diode_ng}
Vddiode ddiode 0 {vdd - vds}
Vgdiode gdiode 0 {vdd - 0.3}
Vsdiode sdiode 0 {vdd}
Xpair dpair gpair spair vdd sg13_lv_pmos w={pair_w} l={pair_l} ng={pair_ng}
Vdpair dpair 0 {vdd - vds}
Vgpair gpair 0 {vdd - 0.3}
Vspair spair 0 {vdd}

* INPUT DIODE AS CONNECTED, FOR ITS LAW OVER THE TRANSFER RANGE
Xconnected connected connected vdd vdd sg13_lv_pmos w={diode_w} l={diode_l} ng={diode_ng}
Iconnected connected 0 dc 20n

.control
* GATE SWEEP, THEN AT THE 20 NA POINT +/- 5 MV OF GATE AND OF SOURCE
* Each analysis opens a new plot, so the gate voltage moves on as a string.
set source_rest = 0
foreach device log copy mean
  dc vg$device -0.3 0.7 1m
  let gate = -1
  meas dc gate find v(g$device) when i(vd$device)=-20n
  if gate < -0.5
    echo "devices: $device does not reach 20 nA"
    quit 1
  end
  set gate_value = "$&gate"
  let low = gate - 5m
  let high = gate + 5m
  dc vg$device $&low $&high 1m
  wrdata gate_{$device}.txt i(vd$device)
  alter vg$device dc = $gate_value
  let low = $source_rest - 5m
  let high = $source_rest + 5m
  dc vs$device $&low $&high 1m
  wrdata source_{$device}.txt i(vd$device)
end

set source_rest = $&supply_value
foreach device diode pair
  let sweep_low = supply_value - 0.6
  let sweep_high = supply_value + 0.3
  dc vg$device $&sweep_low $&sweep_high 1m
  let gate = -1
  meas dc gate find v(g$device) when i(vd$device)=20n
  if gate < -0.5
    echo "devices: $device does not reach 20 nA"
    quit 1
  end
  set gate_value = "$&gate"
  let low = gate - 5m
  let high = gate + 5m
  dc vg$device $&low $&high 1m
  wrdata gate_{$device}.txt i(vd$device)
  alter vg$device dc = $gate_value
  let low = $source_rest - 5m
  let high = $source_rest + 5m
  dc vs$device $&low $&high 1m
  wrdata source_{$device}.txt i(vd$device)
end

* CONNECTED DIODE, 1 NA TO 3 UA
dc iconnected 1n 3u 1n
let vsg = supply_value - v(connected)
wrdata connected.txt vsg
.endc
.end
