* START AWAY FROM THE COMPARATOR'S TRIP
* On a DC envelope the tracker balances I1 and I2, so the operating point of a whole chain at
* full supply puts the comparator at its trip, where Newton, gmin and source stepping and the
* transient operating point all fail. 1 uA into the decision node holds it at vdd (data low)
* for the operating point and the first microsecond; 10 nA is not enough. The decision
* cascode and copy, whose drains are on that node, read in triode while it flows, and an
* operating-point analysis sees it throughout. A .ic on the node converges too, but ngspice
* applies it again when a stopped transient resumes after an alter. A deck places it with
* Xstart <decision node> trip_start.
.subckt trip_start dec
Istart 0 dec PWL(0 1u 1u 1u 2u 0)
.ends trip_start
