# Trim DAC headroom with one cascode a branch

In the first cut the dump and isum mirror stacks each sat under a wide self-biased device (XM45 and XM54, gates on the dump node) that held both stack drains at one voltage. Under the leg cascodes on vbpc these made a second cascode in every DAC branch. They were removed, and the dac_steps bench now prints dac_headroom_mv, the smallest margin of |VDS| over 4 UT across the devices that must stay saturated.

## What was seen

- On the first cut the new figure was 52 mV (tt), 51 mV (slow) and -53 mV (fast). At fast the dump node, the drain of the lv mirror diode, sat at 66 mV at code 31 and 127 mV at code 0.
- With the self-biased devices gone and a thick-oxide mirror in their place, slow still gave 51 mV. The limit was the cascode of bit 0 while that bit was steered to isum, with 146 mV across it. isum rests at 0.62 V at slow.

## Cause

- At ff and 70 C an lv NMOS of L = 10 um already carries about 1 nA at VGS = 0, so an lv diode at 0.5 to 2.8 nA cannot reach 4 UT. The self-biased devices kept the copy accurate, but they could not give the diode any room.
- All five leg cascodes were w=0.3u l=1u while the leg currents span 16:1. Every halving of the current lowers the cascode's source by UT ln 2, so at slow x0 sat at 0.766 V against 0.833 V for x4, and bit 0's cascode was left short of room into isum.

## Fix

- The dump mirror is a pair of sg13_hv_nmos devices, w=2u l=10u, with no cascode. The higher threshold puts the diode near the isum rest voltage at every corner, so the copy works at nearly the diode's own drain voltage. At ff and 70 C a thick-oxide device of this kind carries well under a picoamp at VGS = 0, and its gate current is negligible.
- The leg cascodes follow the bit weight: w=0.3u l=2u (bit 4), 0.3u/4u, 0.3u/8u, 0.15u/8u and 0.15u/10u (bit 0, the longest single device). The five x nodes at slow now lie within 14 mV of each other, about midway between vdd and isum, so the ladder and the cascode have about the same margin.
- The pedestal stays. Without it the hv diode would carry 32 pA at code 31, sit near 0.18 V when fast and settle with a time constant of about 65 us.

| Corner | Mirror diode | isum | Copy over diode current |
|---|---|---|---|
| tt | 0.42 to 0.47 V | 0.48 V | 1.0000 to 1.0005 |
| slow | 0.50 to 0.55 V | 0.62 V | 1.0009 to 1.0011 |
| fast | 0.30 to 0.37 V | 0.30 V | 0.9992 to 1.0000 |

The mirror went from 18 devices to 2. Runs of `signoff sim signoff/slicer.toml dac_steps --corner C` on the schematic now give:

| Corner | dac_headroom_mv | largest_step_lsb | smallest_step_lsb | range_pct | leakage_pa |
|---|---|---|---|---|---|
| tt | 146.6 | 1.094 | 1.060 | 21.76 | 0.096 |
| slow | 125.5 | 1.078 | 1.024 | 21.47 | 0.012 |
| fast | 155.1 | 1.134 | 0.982 | 22.11 | 1.30 |

range_pct is referred to the nominal 10 nA. The bench's 1 GOhm at ibias draws vbp/1 GOhm from the master as well (0.67 V at slow, 0.86 V at tt and 1.06 V at fast), and the DAC follows the master's whole current. Referred to that current, the range is 20.0 to 20.1% at every corner. The limiting device at slow is a leg cascode steered to isum, so the headroom there moves with the comparator's rest voltage at isum.
