# Comparator trip point below the decision floor when fast

At ff and 70 C an lv NMOS carries nanoamps with no gate voltage, so the NMOS-limited trip point of the first starved inverter drops to about 0.18 V.

## What was seen

- With hysteresis on at the fast corner, the output never rose for inputs up to +1.5 nA. dec stopped at 0.26 V.
- With the first inverter's switches made long on both sides to raise the trip point, dec carried 6 um2 of gate and the decisions took 150 to 200 us.

## Cause

- The NMOS cascode in the output branch had its gate on the first-stage source node (0.21 V when fast). With a small net current, dec only falls to just below the cascode's saturation edge, about 0.25 V, which is above the inverter's trip point.

## Fix

- The NMOS cascode gate moved to vbn (0.108 V when fast, 0.247 V when slow), which lowers the floor at fast and still leaves the stack below it 0.1 V at slow.
- The NMOS switch of the first inverter is w=0.15u l=4u, which lifts its trip point to about 0.2 V at fast and 0.53 V at slow, and adds only 0.6 um2 to dec.

The trip point still sits only about 0.05 V above the floor at fast, so the offset at fast (+0.3 nA alone, against +0.1 nA at tt) carries a share of this.

## Later: no floor

With the NMOS cascode removed (failure note "Comparator decision node without gain", last section) dec falls to the rail, so the floor is gone. XM19 keeps its length, which now holds the inverter's trip at about 0.19 V when fast, 70 mV above the 4 UT that the NMOS copy needs there.

That trip left the NMOS copy only 71 mV over its 4 UT at fast. The failure note "Comparator inverter tripping too low for the decision branch when fast" records how a thick-oxide switch in the inverter lifted it to 0.37 V.
