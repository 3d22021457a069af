# Trim DAC leakage when fast and hot

The DAC steers binary-weighted PMOS currents either into isum or into a dump node. The dump feeds an NMOS mirror that sinks the same current from isum, so each bit moves isum by twice its weight and the code gives (c - 15.5) LSB.

## What was seen

- At ff and 70 C an lv NMOS at VGS = 0 carries 1.3 nA (w=1u l=10u) to 2.6 nA (w=0.15u l=0.5u). A w=1u l=10u NMOS diode at 0.1 nA sits at 3 mV, so an NMOS mirror at a few tens of picoamps does not copy at all.
- With PMOS switches of w=1u l=0.5u, the steps at the fast corner alternated between 1.19 LSB (bit 0) and 0.80 LSB (mid-scale), a constant 6 pA error on every leg.

## Cause

- The off switch drew about 6 pA of gate tunnelling and gate-edge junction current. The bottom unit of each leg added 2 pA of gate-to-drain tunnelling and 2 pA of junction current, because its gate sat at vbp and its drain at 0.2 to 0.3 V. Both currents follow the bit, so they appear once for each bit that changes.
- The mirror diode carried only the dumped bits, down to zero at code 31.

## Fix

- Only PMOS switches, off with the gate at vdd, sized w=0.3u l=0.3u. Small inverters make the complements.
- A cascode on vbpc at the end of each leg keeps the leg's own leakage off the steered node.
- A pedestal of 0.54 nA enters both the dump and isum, so the mirror never runs below half a nanoamp. The mirror is now a thick-oxide pair (failure note "Trim DAC headroom with one cascode a branch").

With the lv mirror of that time the largest step was 1.10 LSB (tt), 1.08 LSB (slow) and 1.15 LSB (fast), and an off switch carried 0.17 pA, 0.02 pA and 1.9 pA.
