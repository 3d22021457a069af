# Comparator hysteresis stalls the transient solver

The hysteresis currents (0.5 nA each, from series stacks of bias units) were first steered into isum (positive state) and into the decision node dec (negative state) by switches driven from the output.

## What was seen

- Every transient that switched the output stopped with "timestep too small; trouble with node vdd", at every corner, with reltol=1e-4 and Gear. The nodes showed nothing abrupt before the stop.
- The PMOS switches first had their wells on the stack node. dec rose 0.5 V above that node and forward-biased the drain junction, which put kinks into the DC transfer near the threshold.

## Cause

- A switched current into isum closes a second positive loop around the slow input loop (30 kHz), and a switched current into dec closes one around a 6 fF node with a nanoamp of drive. Removing either switch let the run pass, and keeping both failed, whatever the switch sizes, edge rates or wire loads.
- The wells of switches must sit at or above every terminal.

## Fix

- Both hysteresis currents now act on the mirror diodes. In the positive state 0.5 nA enters the NMOS mirror diode (dp), so the NMOS copy sinks 0.5 nA more at dec. In the negative state a 0.5 nA NMOS sink draws from the PMOS mirror diode (dn), so the PMOS copy sources 0.5 nA more. Nothing is switched onto isum or dec.
- Every PMOS switch has its well at vdd, and every NMOS switch its body at vss.
- The controls come from the rail-to-rail output through a NAND and a NOR, so exactly one current acts at a time.

With these changes the hysteresis is 1.15 to 1.18 nA wide at every corner, measured with a 0.3 pF stand-in on isum and a ramp of 1.5 nA/ms, which adds about 0.08 nA. The transient still stops at tt and fast under reltol=1e-4 and Gear alone. It runs with abstol=1e-15 and chgtol=1e-17, which suit currents of tens of picoamps. Both options are now in the [spice] options of the slicer configuration, so every deck runs with them.

## Later: the charge tolerance and the steering edges

chgtol=1e-17 made every clock edge in the boundary buffers cost about 120 timepoints, which put the CI time far above its aim. With chgtol=1e-15 the runs are about twice as fast, but flatness runs at 200 nA stopped again with "timestep too small; trouble with node vdd" where the output switched. A 20 fF capacitor on g1 alone let the same deck run, while one on h1, h2, g2 or dec did not: the NAND's sub-nanosecond edge on the gate of the steering switch XM39 puts its overlap charge onto the nanoamp mirror diode at once. The steering gates g1 and g2 now carry 24 fF of MIM each, which spreads that charge over a few nanoseconds. The remaining failure of that kind came with the conveyor's input junction conducting after power-up (failure note "Conveyor: input node clamped above the supply after power-up at high envelope").

Even with both fixes, chgtol=1e-15 still stopped two logic decks with "timestep too small; cause unrecorded": the power deck at tt during the trial of bit 0, and the decode deck at fast and 200 nA as the pattern began, both while the comparator's output stage switched. The configuration therefore uses chgtol=1e-16, under which those two decks, the flatness decks at 200 nA and a whole signoff run in a clean clone finished. A 24 fF capacitor on the comparator output, tried against the first of those stops, made the trim and the decoding fail and was dropped.
