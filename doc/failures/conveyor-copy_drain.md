# Conveyor: the I1 copy runs 11 to 19% high

## What was seen

The conveyor's own row (copy_error, benches/conveyor_copy.sp) compares I1 with the current that enters the ienv pin, with i1 held at vdd - 0.25 V, near the normalizer's input diode. On the schematic I1 is 16.3% high at 4 nA and 11.6% high at 200 nA at tt, 16.1% and 11.3% at slow, and 18.6% and 11.2% at fast. The extracted layout gives the same figures within 0.04%. The row's limit is 5%, so it is missed at every corner.

## Cause

The drain hold amplifier keeps the log device's drain near 0.2 V, while the copy's drain sits at the normalizer's diode voltage, 0.7 to 1.2 V. Over that difference the stack of two 2u/10u lv NMOS gains 11 to 19% of current, more at low current. In a scratch run of the same bench at tt with i1 held at 0.2 V, the error falls to 0.08% at 4 nA and 0.01% at 200 nA, so leakage and the other errors of the conveyor are negligible beside it.

## Status

Not fixed. The I2 transistor sits at the same drain voltage, so most of the error is common to I1 and I2 and cancels in IB (I1 - I2)/(I1 + I2), which is why the flatness row still holds. What does not cancel is the change with level, 4.7 points from 4 to 200 nA at tt and 7.3 at fast. Holding the drains of the copy and the I2 transistor at the log device's drain voltage (a cascode on each, with its gate following the held drain) would remove most of it, but it takes headroom from the normalizer's input diodes at 1.08 V.

The conveyor's own configuration therefore prints the copy error as a stretch row (copy_error, missed at every corner) and holds its input node to the 0.65 V of the source-loss budget as its binding row (input_node).
