# Comparator trip current from a DC sweep

The decision bench needs the static trip current with the hysteresis off, because the decision time is measured half an LSB (0.065 nA) past it.

## What was seen

- A DC sweep of the test current from -2 to 2 nA in 5 pA steps at tt took almost four minutes. At 23 points Newton, gmin and source stepping failed, and ngspice fell back to its transient operating point.
- Around the trip those fallback points lay off the transfer curve. dec jumped from 0.58 V back to 0.88 V between neighbouring points, and the sweep put the trip at 0.89 nA with 5 pA steps and at 1.13 nA with 50 pA steps. A transient at 1.06 nA, meant to lie below the trip, kept the output high.
- With the two-cascode comparator the same sweep at slow was still in gmin stepping after twelve minutes.

## Cause

With the hysteresis off there is one DC solution, but the gain from isum to out is so high that Newton does not reach it near the trip. The transient fallback then returns a state that has not settled.

## Fix

The bench finds the trip from the midpoint of the output crossings on a ramp up and back down, which cancels the delay. A coarse ramp (2.5 nA/ms over -2 to 3 nA) is followed by a fine one (0.1 nA/ms over +/- 0.3 nA). At tt the fine crossings lie 18 pA apart, so the trip is known far better than the half-LSB overdrive. The whole bench takes about 30 s a corner.
