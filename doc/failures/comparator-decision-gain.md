# Comparator decision node without gain

The comparator mirrors its two follower currents onto one node (dec) and lets their difference decide. With half an LSB of overdrive (0.065 nA) against about 2 nA in each mirror, that node must swing by volts on a few hundredths of the mirror current.

## What was seen

- At the slow corner dec settled at 0.53 V with 0.065 nA of net current, and the first inverter never switched. The step from +2 nA to -0.065 nA took longer than 200 us.
- After adding cascodes, the output still took about 100 us to rise, because dec spent its first 40 us creeping down from the supply.

## Cause

- The PMOS copy was w=4u l=1u for headroom, and the NMOS copy a stack of four l=10u units. Forcing dec from 0.1 V to 0.5 V changed the NMOS stack current by 0.13 nA, so the node had about 3 GOhm to ground and 0.065 nA moved it by only 0.2 V.
- With dec above the PMOS cascode's saturation edge, the cascode source node (dc) had to discharge together with dec, which doubled the capacitance that the small current had to move.

## Fix

- A PMOS cascode on vbpc and an NMOS cascode in the output branch. Forced from 0.2 V to 0.9 V, each side of the branch then changed by less than 0.01 nA (measured with the NMOS cascode gate on the first-stage source, before it moved to vbn).
- A PMOS clamp (gate on vbpc) holds dec below the cascode's saturation edge, so only dec moves at the start of a decision.
- Smaller gates on the first starved inverter keep dec near 6 fF.

With the normalizer and the DAC on isum and hysteresis off, half an LSB beyond the threshold after 2 nA of the opposite sign now decides in 46 us (slow), 81 us (tt) and 71 us (fast).

## Later: one cascode

The NMOS cascode broke the specification's rule of one cascode a branch, and it left the NMOS copy under it at about 0.10 V at slow, 6 mV over 4 UT. It was removed, and XM12 stays the only cascode. The NMOS copy alone now sets the resistance at dec (2 to 3 GOhm), so half an LSB moves dec by 0.1 to 0.2 V, which the starved inverters resolve. Decisions got faster, because dec no longer has to pull the cascode's source node along: 1.8 cycles (slow), 2.3 (tt) and 1.8 (fast) of the 32 kHz clock in the comparator_decision bench, against 2.2, 2.8 and 2.6 for the two-cascode branch in the same bench.
