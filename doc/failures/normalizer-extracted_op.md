# Normalizer: slow operating point lost after extraction

## What was seen

With the extracted normalizer in the slicer configuration, normalizer_op at slow printed a tail margin of 72.8 mV with isum at 285 mV, against 117.1 mV and 620 mV on the schematic. Its log shows dynamic gmin stepping, true gmin stepping and source stepping all failing, and ngspice's transient operating point standing in. That point had not settled: i1 sat at 0.90 V against 0.80 V on the schematic, and the normalizer output had the wrong sign (-2.26 nA against +2.36 nA through an ammeter in a copy of the deck). The same deck converges at tt and fast, and the transfer and bandwidth decks converge at the corners tried (tt and slow).

## Cause

Newton does not find the slicer's operating point at slow with the extracted netlist, and the default 10 us transient operating point leaves the picofarad input nodes far from their nanoamp steady state. Taking out of the extracted netlist either the wiring capacitors, the shorted dummies or the junction areas lets the operating point converge, each time to a tail margin of 117.09 mV. None of these changes the DC solution, so the failure is one of convergence and not of the drawing.

## Fix

A 3 ms transient operating point ahead of `op` (`optran 1 1 1 1u 3m 0`, as the comparator_loop deck already has) gives 117.2 mV and isum at 620.6 mV on the extracted layout at slow. The normalizer_op deck now carries that line, and the slow corner of this deck stays on the pending item for the slicer's DC convergence.
