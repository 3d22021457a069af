# Offset deck: search in the control section, solver stalls and missed operating points

## What was seen

- With the trim logic on its clock, one offset sample cost about a minute of CPU at tt, so the 20 samples alone would have taken a quarter of CI's budget. The deck now makes the search itself, stopping the transient at each trial and decision and altering the code sources.
- With the code edges shaped to 100 ns and then 1 us by a capacitor at each code pin, 16 of 20 samples stopped with "timestep too small; trouble with node vdd" about 1.5 us after the first decision, where the comparator switched on the code step.
- Starting from the operating point with the tie closed, one sample of 20 missed the operating point in Newton, gmin and source stepping. ngspice's 10 us transient fallback then left isum about 0.13 V off its DC value. A 3 ms fallback stopped with "timestep too small" in the same sample. With the tie open at the operating point, another sample missed it.

## Cause

- An altered source steps without a breakpoint, and the comparator edge that follows a fast code step is the event the solver already handles worst (failure note on the comparator hysteresis and the solver).
- Newton starts every node at zero, and with the inputs tied the comparator's input loop and the conveyor's hold loop leave it far from the solution in some mismatch draws.

## Fix

- 10 nF at each code pin makes the code edges 10 us long, still far inside the six-cycle trial; all 20 samples then ran.
- A starting guess for isum, vlog and vmean (.nodeset), with the tie closing 20 us after the operating point, lets dynamic gmin stepping find the operating point in all 20 samples. The first sweep starts at 200 us so that the hold loop has settled from the tie step.
