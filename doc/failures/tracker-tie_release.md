# Tracker: the capacitor is not charged when the tie opens after power-up

## What was seen

The follower-output tracker holds its 10 pF on the hold node, one follower VGS (about 0.2 V) above vmean, and only the input pair charges it. At power-up the capacitor starts at 0 V and the 0.46 nA tail slews it at 46 mV/ms, so hold needs about 7 ms to reach its 0.32 V at tt and 4 nA, while the first search ends 2.8 ms after the supply ramp. While the tie is closed vmean is vlog through the tie switch, so the search is unaffected, but when the tie opens vmean comes from the follower and would sit near 0 V.

## Cause and first fix

A two-unit tail (XPK, about 10 nA) joins the tail through a switch (XPS) while the tie is closed. In the start-up deck (`signoff sim signoff/slicer.toml startup --corner tt`, schematic, 4 nA) hold then reaches 316.5 mV by 1.5 ms, half-way through the tie, and drive equals vlog to 0.1 mV until the tie opens.

## What is still missed

When the tie opens the boost stops, and the tracker's NMOS mirror, 1600 um2 of thick-oxide gate on its diode node, must fall from the diode's VGS at about 6 nA to its VGS at 0.23 nA, 117 mV at tt. The copy draws the same charge out of the hold capacitor, so vmean falls about 15 mV below vlog within 0.3 ms and then returns with the tracker's 2 ms time constant. The start-up deck prints release_mv, vmean - vlog three clock cycles after trim_done: -12.7 mV at tt, and the three corners span -12.7 to -10.2 mV (run of the start-up deck at tt, slow and fast, schematic), against the tie_release row's +/- 2 mV. The row stays in the pending list.

Runs on a copy of the tracker bench at tt and 4 nA, tie released at 200 us (schematic): error 13.1 mV below vlog 0.1 ms after the release, 15.5 mV at 0.3 ms, 9.1 mV at 1.8 ms and 5.4 mV at 2.8 ms. With a one-unit boost the largest error is 12.4 mV; with the mirror at a quarter of its area (one 20u/10u device a side) it is 6.0 mV, but that doubles the mirror's share of the operating offset's sigma. Cancelling the dump needs the mirror's stored charge to leave through both sides of the output, as in a symmetrical OTA, or a boost that never passes through the mirror diode; neither is built yet.
