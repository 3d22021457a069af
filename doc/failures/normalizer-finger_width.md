# Normalizer: output pair fingers too wide for the kit's card

## What was seen

Drawing Q3 and Q4 as whole finger pairs interleaved ABBA needs a multiple of four fingers, so the first layout split each 360 um device into 16 fingers of 22.5 um instead of the schematic's 18 of 20 um. With only that change in the schematic, the tail margin at slow fell from 102.2 mV to 85.2 mV (`signoff sim` of normalizer_op at slow, schematic), below the 100 mV row.

## Cause

The kit's lv PMOS card stops scaling drain current with width above about 14 um a finger. At VSG = 0.25 V and VSD = 0.6 V (27 C, one finger, L = 1 um), the current per um of width changes by 2% from 10 to 14 um and then falls:

| Finger width | tt | ss | ff |
|---|---|---|---|
| 4 um | 1.06 | 1.04 | 1.07 |
| 14 um | 0.98 | 0.98 | 0.97 |
| 20 um | 0.56 | 0.56 | 0.58 |
| 22.5 um | 0.32 | 0.31 | 0.34 |

(current per um, relative to a 10 um finger). This has not been compared with measured devices; the layout simply keeps its fingers where the card is flat. The 20 um fingers of the first schematic already ran the pair at about half its drawn strength in simulation, and 22.5 um made it weaker still, so the tail had to sit lower to carry IB.

## Fix

- Q3 and Q4 are 32 fingers of 11.25 um each, where the card is flat, drawn in two rows of 16 (ABBA repeated, the lower row the upper one's complement). The schematic says ng=32.
- Q1 and Q2 are four 1 um fingers each (ng=4) for their ABBA group. The card makes a 1 um finger 9% (ss) to 26% (ff) stronger per um than one 4 um finger, which by (UT/kappa) ln 1.09 costs about 2 mV of tail margin at slow.
- The tail margin at slow is now 117.1 mV on the schematic and 117.2 mV on the extracted layout (the latter from a 3 ms transient operating point, see "Normalizer: slow operating point lost after extraction").

Any other device with fingers wider than 14 um simulates weaker than drawn and needs the same check. The conveyor's input cascode XMC (one 20 um finger) is such a device; its sizes were chosen on this card, so its figures already include the effect.
