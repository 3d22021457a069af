# CI above its time, and a figure that no run measured

## What was seen

The first whole CI run on 8 cores took 3267 s and ended in SIGNOFF FAIL: every row ran, but the goals check found no figure transfer.error_pct. A profile of the start-up deck at tt (1.5 ms of transient, run by hand from its run folder) took 4 min 48 s with the clock running and 43 s with it stopped: about 130 accepted and 50 rejected timepoints for each clock edge, against about 3 timepoints for each microsecond of quiet analog transient.

## Cause

- signoff runs a bench only when a row uses its figure. The transfer bench fed nothing but a [[goal]], so it never ran and its figure was missing.
- Each clock edge makes the kit buffer at the clock input switch in well under a nanosecond, and with chgtol=1e-17 the truncation-error control resolves its device charges near zero in about a hundred steps, each of which evaluates all of the slicer's 400 or so PSP devices. A kit buffer alone on a 1 ms clock needed 8900 timepoints at chgtol=1e-17 and 3300 at chgtol=1e-14. Neither the 1 Ohm supply resistance nor the digital events at the bridge changed the count.
- The offset bench ran its clock for 72 cycles a sample, 20 samples.

## Fix

- The transfer figure is a stretch row (transfer_error, printed and gating nothing), so its bench runs at every corner.
- chgtol=1e-16 in the configuration, with the comparator and conveyor fixes of their own failure notes; looser values stopped some decks with "timestep too small".
- The clock runs from three cycles before the enable to just after the search in the decode and start-up decks, and from one cycle before the enable through the averaging window in the power deck, and the offset deck sweeps in 0.5 ms instead of 0.75 ms.
- With test_tie high the trim search skips its 24-cycle settling wait, because the tie has held the tracker since test_tie was synchronised. The normal search keeps the 57-cycle sequence of the plan.
