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

Wider input diodes lower the error at 200 nA but raise it at fast, and cost tail margin (schematic, four fingers each):

| Q1, Q2 | tt 200 nA | slow 200 nA | fast 20 nA | fast 200 nA | tail margin at slow |
|---|---|---|---|---|---|
| 4 um (as drawn) | 6.7% | 7.6% | 13.7% | 5.3% | 117.1 mV |
| 6 um | 5.5% | 6.2% | 14.2% | 7.3% | 106.3 mV |
| 8 um | 4.8% | 5.5% | 14.5% | 8.4% | 98.8 mV |

The row stays open. The fast error needs the leakage and tunnelling of the output pair balanced between its two drains (Q4's drain held near the isum voltage, for example), which has not been tried.
