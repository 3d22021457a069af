* conveyor: vlog, I1, I2 and the input node against the pin current, vmean on vlog as by the tie switch
* The command sets isum_rest from the comparator sweep.
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain log_drain vlog vlog i1_copy i2_copy ibias vbpc vbn conveyor
Vi1 i1 i1_copy 0
Vi2 i2 i2_copy 0
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vhold isum 0 {isum_rest}

* ENVELOPE, READ WHERE IT ENTERS THE PIN
Ienv 0 source dc 20n
Renv source 0 1G
Cenv source 0 1p
Vin source ienv 0

.control
echo "ienv,vlog,i1,i2,input" > conveyor.csv
compose levels values 4n 6.3n 10n 20n 40n 63n 100n 200n 400n 600n
let n = 0
while n < length(levels)
  let level_now = levels[n]
  alter ienv dc = level_now
  op
  let pin = i(vin)
  let vlog_now = v(vlog)
  let i1_now = i(vi1)
  let i2_now = i(vi2)
  let input_now = v(ienv)
  echo "$&pin,$&vlog_now,$&i1_now,$&i2_now,$&input_now" >> conveyor.csv
  let n = n + 1
end
.endc
.end
