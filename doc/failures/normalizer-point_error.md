# Normalizer: 5% against its own equation missed at 200 nA and at fast

## What was seen

The normalizer on its own (deck normalizer_point, isum held at the comparator's rest voltage, IB the tail current) departs from IB (I1 - I2)/(I1 + I2) at the pattern's ones and zeros by more than the 5% of IB of its row. From `signoff run signoff/normalizer.toml`, extracted layout:

| Corner | I2 = 20 nA | I2 = 200 nA |
|---|---|---|
| tt | 2.9% | 6.6% |
| slow | 3.4% | 7.6% |
| fast | 11.8% | 4.1% |

The schematic gives 3.1, 6.7, 3.4, 7.6, 13.7 and 5.3% in the same order. They are close to the errors of the transfer deck inside the pattern's span that the README gives for the schematic before the finger change (6.5%, 7.6% and 13.1%), so the comparator and the trim DAC add little to them.

## Cause

- At 200 nA the input diodes (W/L 4) are in moderate inversion, so their gate voltages move by more than UT/kappa for each e-fold of current, and the output pair, still in weak inversion, turns that into too much output. At tt the ones give 4.40 nA and the zeros -4.44 nA (extracted) against 3.82 and -3.78 nA ideal.
- At fast and 20 nA the channels of Q3 and Q4 split IB in the right ratio (6.14 and 2.88 nA for the ones, schematic, from the operating-point readout), but 1.05 nA of the tail leaks from the tail well into their drains, and gate-to-drain tunnelling adds 0.76 nA to Q3's drain and 1.19 nA to Q4's, whose drain sits at 0.11 V against 0.30 V at isum. The mirror copies all of Q4's side, leakage included, with 5% too much gain, because its output stack sees 0.19 V more drain voltage than the diode stack. The ones come out at 2.46 nA against 3.82 nA ideal. For the zeros these terms partly cancel.

## What was tried

### Wider input diodes

Wider input diodes lower the error at 200 nA but raise it at fast, and cost tail margin (schematic, four fingers each):

| Q1, Q2 | tt 200 nA | slow 200 nA | fast 20 nA | fast 200 nA | tail margin at slow |
|---|---|---|---|---|---|
| 4 um (as drawn) | 6.7% | 7.6% | 13.7% | 5.3% | 117.1 mV |
| 6 um | 5.5% | 6.2% | 14.2% | 7.3% | 106.3 mV |
| 8 um | 4.8% | 5.5% | 14.5% | 8.4% | 98.8 mV |

The row is not met. The fast error needs the leakage and tunnelling of the output pair balanced between its two drains (Q4's drain held near the isum voltage, for example), which the two attempts below try.

### Cascoded output mirror

A self-biased cascode went into the mirror: four 0.5 um by 10 um NMOS in series on each side, gates at Q4's drain, with the diode stack's gates moved to the cascode's source. The cascode's gate drop and body effect lift Q4's drain from 0.11 to 0.25 V at fast (isum 0.30 V), and both mirror stacks see the same drain voltage. It needs no bias line, so the figures do not depend on the fixed vbn that normalizer_point applies in place of the bias tree. The pairs are unchanged. Schematic, `signoff sim signoff/normalizer.toml normalizer_point --corner X --schematic`:

| Corner | I2 = 20 nA | I2 = 200 nA |
|---|---|---|
| tt | 0.4% | 7.4% |
| slow | 0.5% | 8.5% |
| fast | 7.0% | 1.6% |

The tail margin at slow is 117.0 mV (`signoff sim signoff/slicer.toml normalizer_op --corner slow --schematic`). The row is not met.

- At fast the drains now take nearly equal extra current (gate-drain tunnelling 0.76 and 0.90 nA, junction 0.47 and 0.50 nA for the ones at 20 nA) and the mirror copies 4.28 nA as 4.28 nA. What is left shrinks the amplitude symmetrically: 0.98 nA of the tail leaks into the drains and never reaches the channels, and each output gate draws about 0.8 nA from its input diode node, which moves the channel ratio from 2.24 to 2.17. The ones give 3.20 nA against 3.82 nA ideal.
- At tt and slow the 20 nA points are within 0.5%, so the old mirror gain was most of the error there. At 200 nA the input diodes still expand the ratio (2.70 in the channels for the ones at tt), and without the old mirror's excess gain to pull the ones down, the worst point grows from 6.7 to 7.4% at tt.

### Short channels on both pairs, with the cascoded mirror

Drain leakage and gate-drain tunnelling scale with the output pair's W, while the tail margin follows S3/S1. Both pairs were therefore shortened to L = 0.35 um, which lets the input diodes go to W/L 8.6 (3 um, four fingers) and the output pair to 180 um (16 fingers of 11.25 um, S3/S1 = 60), half its former width. The cascoded mirror stays. Schematic, same runs:

| Corner | I2 = 20 nA | I2 = 200 nA |
|---|---|---|
| tt | 0.3% | 3.3% |
| slow | 0.3% | 3.7% |
| fast | 4.5% | 1.1% |

The row is met on the schematic at all three corners. The other runs are `signoff sim signoff/slicer.toml BENCH --corner X --schematic` with the benches and corners below, for this attempt and for the circuit as drawn:

| Run | Attempt | Circuit as drawn |
|---|---|---|
| tail margin, normalizer_op at slow | 109.8 mV | 117.1 mV |
| bandwidth at slow | 49.7 kHz | 63.7 kHz |
| transfer_error at tt | 7.0% | 11.3% |
| flatness at tt | 5.86 dB, missed | not rerun |

The worst points left are the zeros at fast and 20 nA, where the smaller leakage (0.50 nA into the drains) and gate current (about 0.45 nA a device) still shrink the amplitude, and the ones at slow and 200 nA, where the input diodes at 448 nA are in moderate inversion (channel ratio 2.45 against 2.24). Q4's drain sits up to 0.11 V below isum (slow), close enough that the pair's drain voltages no longer set the error.

The flatness figure is not a measurement of the circuit. With either cascoded mirror in the chain, ngspice finds no operating point at 200 and 600 nA (gmin and source stepping fail), and its 10 us transient fallback starts the pattern with vmean at 6 mV instead of about 0.25 V. The 200 nA amplitude (2.15 nA) then measures the tracker settling. A 3 ms transient fallback in a copy of the deck did not converge either. Without the cascode on the output side the operating point converges at 200 nA but still fails at 600 nA, so the high output impedance at isum appears to be what Newton cannot handle next to the comparator's input loop. The decks that start from an operating point at the mean envelope (decode, offset, power) are likely to meet the same failure and were not run.

Other costs of this attempt:

- The input diodes have a quarter of their former gate area. In a 40-sample mismatch run of the normalizer alone (a deck written for this attempt and not kept, at tt with I1 = I2 = 20 nA, not a signoff bench) the output offset had a sigma of 3.4% of IB, against 2.1% for the circuit as drawn, which leaves less of the 5% allowed in the trim budget.
- Both pairs now run below the 1 um channel that the architecture gives them (Budgets, normalizer headroom), and its kappa and eta figures were taken at the old lengths.
- The drawn normalizer no longer matches this schematic, and the layout was not redrawn, so no extracted figure exists.

The row stays open on the extracted layout. On the schematic the normalizer meets it with this attempt, but the chain's operating point has to converge before the flatness row can be judged, and the layout must be redrawn.

## Where it stands

The normalizer stays as drawn, with the row open at its extracted figures above (6.6% at tt, 7.6% at slow, 11.8% at fast). Three attempts are recorded here. The first two do not meet the row. The third meets it on the schematic only by giving up the chain's operating point, a fifth of the bandwidth, part of the trim range's offset budget and the channel length that the architecture sets for both pairs, each of which other rows depend on. Taking it further means redrawing the normalizer and making the chain's operating point converge with a cascoded mirror at isum, which stays open work.

