# Conveyor: the drain hold loop rings while the tie switch is closed

## What was seen

With tie high the tracker's 10 pF sits on vlog. The loop from vlog through the log device to log_drain and back through the drain hold amplifier then had 31 degrees of phase margin at slow and 4 nA, and 44 degrees at fast, broken at the log device gate in a scratch bench. In normal operation the same loop has more than 120 degrees.

## Cause

The bypass capacitor from log_drain to vlog was 0.6 pF, sized against about 0.3 pF of gate load. With 10 pF on vlog the capacitive divider passes only 6% of the drain swing, and the amplifier's own integrator sets the crossover, so the loop becomes two integrators with a zero close to the crossover.

## Fix

The bypass capacitor went to 1.35 pF and the amplifier tail from about 1.1 nA to 0.6 nA, which lowers the zero. The loop now has 60 degrees at tt, 61 at slow and 76 at fast at 4 nA with tie high, and 88 degrees or more from 20 nA up. The slower amplifier lengthens the settling after falling envelope steps. After a 20 to 4 nA step at slow, I1 is 3.9% low 250 us later, against 1.5% with the 1.1 nA tail, because log_drain recovers more slowly and its bypass capacitor draws the difference from the log device.
