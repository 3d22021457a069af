# Tracker: the output stage sets the offset when fast

## What was seen

The current-mirror OTA tracker (19-unit tail, 4u/4u lv PMOS pair, lv NMOS mirror stacks of ten 0.5u/10u units, 10 pF on vmean, 65 devices) held the trimmed threshold at every corner with the tie closed, but with the tie open and the tracker settled on a DC envelope its own offset moved the threshold that a run of equal bits meets. At fast the offset deck (schematic, nominal) gave vmean - vlog = +7.1 mV and an operating threshold of -6.65% of IB at 20 nA, beyond the +/- 5% hysteresis; decode runs made outside the project lost the 13th bit of a run of sixteen ones at fast and 20 nA. At tt its mismatch was about 1.6 mV sigma.

## Cause

The OTA's output node was vmean itself, which sits near 45 mV at fast and 70 C at 20 nA. The NMOS pull-down at the output then had less than 4 UT across it and copied less than its diode carried, and the lv mirror diodes, at a fifth of a nanoamp, sat near VGS = 0 where an lv NMOS of L = 10 um leaks about 1 nA. The error is a current at the output node, which the single stage refers to its input only through its own transconductance. The 4u/4u lv input pair (16 um2 a device) set the mismatch.

## Fix

The architecture named three means: a second gain stage, a larger input pair where it adds no series devices, and a follower that keeps 4 UT across every device. The tracker now uses the last two (circuits/tracker.spice, 36 devices, 35 transistors and the capacitor):

- The OTA's output is a node of its own, hold, with the 10 pF on it. An lv NMOS source follower (four 0.5u/10u units in series) takes vmean from hold with a 2.5 nA sink of four bias units, so hold sits one follower VGS above vmean and the mirror's copy keeps 4 UT there. The follower sits inside the loop, so its VGS and the sink do not reach the offset except divided by the loop gain; the sink alone has only vmean across it (45 mV at fast and 4 nA), which the loop absorbs.
- The input pair is one thick-oxide PMOS a side, 20u/10u (200 um2), with the wells at the tail. Thick oxide puts the tail about 0.25 V above vlog when fast and hot, so the pair and the mirror both keep 4 UT with vlog at 45 mV.
- The mirror is thick-oxide NMOS, two 40u/10u units in series a side (800 um2 a side). Its diode sits near 0.15 V when fast and hot, where an lv diode would sit near 0 V.
- The tail is 13 bias units in series, about 0.46 nA at tt (datasheet devices bench), which sets the time constant near 2 ms on 10 pF. The tie switch keeps its thick oxide; three more thick-oxide switches take the follower off vmean while the tie is closed and let the pair sense the follower's own output then, so the loop keeps its capacitor settled during the search. A switched two-unit tail joins while the tie is closed (see the note "Tracker: the capacitor is not charged when the tie opens after power-up").

Figures, the tracker on its schematic, from the clean-clone .ci/run of commit 24e4c15. Offset deck, nominal, one run a corner: vmean - vlog -0.20, -0.13 and -0.15 mV at 20 nA and -0.30, -0.18 and -0.58 mV at 200 nA at tt, slow and fast; operating threshold -0.46, +1.07 and -0.69% of IB. Over the 20 mismatch samples at tt the operating threshold spans -1.52 to +2.20% of IB; in a run of the same samples before the search moved to PWL code edges (`signoff sim signoff/slicer.toml offset --corner tt --samples 20`), vmean - vlog spanned -1.68 to +0.91 mV at 20 nA (mean -0.27 mV, sigma 0.58 mV) and -1.78 to +0.81 mV at 200 nA. Tracker bench (rows follower_headroom and tracker_stability): headroom over 4 UT across the pair and mirror stacks 103.5/94.9 mV at tt, 144.6/137.3 mV at slow and 22.3/30.4 mV at fast (4 nA/20 nA), phase margin 85.3 to 86.1 degrees at 20 nA; the model bench fits time constants of 2.03, 2.18 and 1.81 ms.

An earlier cut with two thick-oxide PMOS in series a side failed its operating point at slow and went back to one device a side. The whole-slicer decks then failed their operating point at tt for a reason outside the tracker, written down in the note "Whole slicer: the operating point sits at the comparator's trip".
