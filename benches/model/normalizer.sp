* normalizer: output at balance and either side of it, and the tail current, isum held at the comparator's input voltage
* The command sets isum_rest from the comparator sweep and the tail copy's size from the netlist.
.include benches/supply.inc

Xbias vdd 0 ibias vbpc vbn bias
Xnormalizer vdd 0 i1 i2 isum ibias vbpc vbn normalizer
Vhold isum 0 {isum_rest}
I1 i1 0 20n
I2 i2 0 20n

* TAIL CURRENT
* A copy of the tail device with its drain held at the tail voltage reads IB without the output
* pair's gate tunnelling, which the supply current would count.
Xcopy copy ibias vdd vdd sg13_lv_pmos w={tail_w} l={tail_l} ng={tail_ng}
Vcopy copy copy_drain 0
Bcopy copy_drain 0 V = v(xnormalizer.tail)

.control
* balance at 20 nA, then I1 e times I2 and I2 e times I1, with I2 at 20 nA as in the transfer
echo "i1,i2,iout,ib" > normalizer.csv
compose first values 20n 54.3656n 7.35759n
compose second values 20n 20n 20n
let n = 0
while n < 3
  let i1_now = first[n]
  let i2_now = second[n]
  alter i1 dc = i1_now
  alter i2 dc = i2_now
  op
  let iout = i(vhold)
  let ib = i(vcopy)
  echo "$&i1_now,$&i2_now,$&iout,$&ib" >> normalizer.csv
  let n = n + 1
end
.endc
.end
