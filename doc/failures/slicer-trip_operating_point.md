# Whole slicer: the operating point sits at the comparator's trip

## What was seen

With the follower-output tracker in place, every whole-slicer deck at tt (decode at 20 nA, offset) failed its operating point: dynamic and true gmin stepping, source stepping and ngspice's transient operating point all stopped, and every node came back as nan. The same decks converged at fast. Nodesets of every tracker node at values from a converged run, KLU, gmin from 1e-14 to 1e-11, pivot tolerances, more iterations, a longer or supply-ramped transient operating point (optran) and abstol of 1e-14 or 1e-13 did not help. A 1 GOhm or 0.1 TOhm resistor from the tracker's hold node to vss, an lv input device in place of a thick-oxide one, or an lv mirror made it converge, but each of those left the tracker railed (vmean near 0 V), not tracking.

## Cause

The operating point is at the comparator's trip. On a DC envelope the new tracker settles within 0.2 mV of vlog, so I1 and I2 balance to about 0.3% of IB, and with the code at its reset value and the test current at its start the comparator's input sits inside its linear range, where the decision branch and the starved inverters give it a gain of many thousands. The same wiring with the former tracker converged only because that tracker's settled offset (+1.3 mV at tt) kept the input off the trip. Checks that show it, all at tt on the offset deck's netlist without the transient: with the former tracker and the I2 gate wired to vlog (exact balance) the operating point fails as well; it converges again without the trim DAC, without the comparator, or with the test current moved from -2.5 nA to +2.5 nA or -10 nA, and it fails at 0 and -2.5 nA. It is the same comparator that the note "Whole slicer: no DC operating point with the hysteresis on" left as an open item; the cause found here is the input's position, not the hysteresis.

## Fix

The decks that start the whole chain at full supply (decode, power, offset, flatness, bandwidth, and the datasheet's hysteresis and recovery decks) inject 1 uA into the comparator's decision node for the operating point and the first microsecond (the subcircuit in benches/trip_start.inc, a PWL current source that is zero after 2 us, which each of these decks places on the node). The decision node is then held at vdd (data low), off the trip, and the transient releases it at once. 10 nA was not enough. A .ic on the decision node converges too, but ngspice applies it again each time a stopped transient resumes after an alter, which made the offset deck's search stall whenever the node sat low at a resume. The start-up deck powers up from zero supply and needs neither.

The offset deck reads the threshold that a run meets from operating points at -2.5 nA, where the comparator has decided, because a DC sweep of the test current through the trip fails Newton for the same reason. The start current holds the decision node in those operating points too; the hysteresis is off and isum is held by the comparator's first stage, so only data is fixed.

Two more stalls came with the same change and are fixed in the offset deck. Its search stops the transient, alters a code source and resumes; with gear integration the solver stopped about 1.5 us after such a resume at slow (timestep too small at node vdd), with the thick-oxide dump mirror of the trim DAC and not with the former lv dump stacks. Trapezoidal integration resumes cleanly, but with ngspice's default trtol of 7 it stopped at a comparator edge in one mismatch sample at tt. Damping it with xmu = 0.4 brought the stall after a resume back at slow and fast; trtol = 1 keeps the time step small enough at that edge, and the deck uses method=trap with trtol = 1. The flatness deck at slow stalled the same way with gear integration, at a comparator edge 2.1 ms into the 20 nA pattern; it ran through with the former comparator (lv inverter switch, larger steering switches) or with the former tracker, and it runs through with trapezoidal integration and trtol = 1, which the flatness deck now uses too. With the tracker's output mirror shorted (the planted fault aimed at the operating threshold), the offset deck at fast still stalled just after a resume, at 1.81 ms, with trapezoidal integration and trtol = 1 and also with trtol = 3, and ran through with gear; signoff counts a run that gives no figure as no catch. The search altered DC code sources while the transient was stopped, so each code change was a step at the resume. It now alters PWL code sources to an edge of 10 us that starts 1 us after the stop, which the solver meets as a breakpoint. With that, trapezoidal integration with trtol = 1 runs through the nominal deck at tt, slow and fast, mismatch samples 6 and 14 at tt and the fault at fast, while gear still stalls as a code edge begins at slow and fast (runs on copies of the clean-clone run folders of commit 21a1faf). In the model bench's tracker deck, the normalizer's output current through the source that holds isum crosses zero while the tracker follows the step, and at fast the solver stopped there (timestep too small on that branch) at abstol = 1 fA; that deck reads only vlog and vmean and runs at abstol = 10 fA.
