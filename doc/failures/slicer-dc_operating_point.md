# Whole slicer: no DC operating point with the hysteresis on

## What was seen

The first decode runs started from ngspice's operating point at the mean envelope. At tt every method failed (dynamic and true gmin stepping, source stepping, the transient operating point) and the run ended with nan on every node. With the comparator replaced by a voltage source on isum, or with hyst_off held high, the same netlist converged at once with dynamic gmin stepping.

## Cause

Not fully found. In a small deck (bias, normalizer, comparator and trim DAC) the operating point converges with the output high and fails with it low, whatever the input current, as long as the hysteresis loop from the output back to the comparator's mirror diodes is closed. The low-output state is a valid solution: a 3 ms transient settles there, and a .nodeset of every node from that transient converges on the first Newton pass. A .nodeset of the seven decision nodes alone does not help. Neither the long bias stacks, the switch types nor gate tunnelling turned out to be needed for the failure. The transient operating point of ngspice runs only 10 us, far too short for nanoamp bias currents, and the states it returned when it did finish were not DC solutions (KCL at vbp was 17 nA short), so those figures must not be read as a shift of the bias.

## Fix

The decks that run the whole slicer in transient (decode, offset, startup, power, flatness) start from zero supply and power up, which is also what the chip does. The envelope sits at its mean from time zero, and the tie (the trim search in decode and offset, a bench pulse in flatness) charges the tracker to the present level before the pattern starts, so the pattern starts from the settled state at the mean envelope. The AC and DC decks (bandwidth, transfer, normalizer_op) hold hyst_off high, because the hysteresis acts inside the comparator after its input loop and does not enter those figures. The comparator itself is unchanged, and its DC convergence stays an open item.

Later, with the hysteresis held off, the comparator loop bench at slow and 0.5 nA of hold current also failed Newton, gmin and source stepping, and ngspice's 10 us transient fallback returned isum at 685 mV against 620 mV at 10 nA. With only the hold current in the followers they nearly float. That bench now sets the fallback to 3 ms (optran), which gives isum 620 mV and 75.3 degrees; the convergence itself stays part of the same open item.

