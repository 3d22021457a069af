# Normalizer: gate-drain tunnelling of the wide output pair at fast

## What was seen

The flatness row missed at fast (1.65 dB, 2.68 nA of amplitude at 20 nA against 3.24 nA at 200 nA), while tt and slow stayed near 0.3 dB. The transfer bench at fast showed the cause more plainly: with I1 ten times I2 the output reached only 6.0 nA at 20 nA and 7.1 nA at 200 nA instead of 9.05 nA, and I1 = I2 gave -1.18 nA instead of zero. The largest error against IB (I1 - I2)/(I1 + I2) was 27.7% of IB at fast, against 6.0% at tt (single-bench runs `signoff sim signoff/slicer.toml transfer --corner fast,tt`, schematic).

## Cause

The output pair Q3/Q4 was 640 um wide (S3/S1 = 80 with W/L 8 input diodes). At ff, 1.32 V and 70 C its gates sit near 1.2 V and its drains near 0.3 V, and the kit's PSP cards give each device about 1.2 to 2.2 nA of gate-to-drain overlap tunnelling (operating-point readout of igd) and about 1 nA of drain junction current from the well. Both scale with W. The gate current is drawn from the input diode nodes, so it takes a fixed share of I1 and I2 that matters most at the lowest level, and the drain currents pass charge past the channel into the output and its mirror.

## Fix

The input diodes went to W/L 4 (4 um by 1 um) and the output pair to 360 um (S3/S1 = 90), which nearly halves the tunnelling and junction currents and keeps the tail margin at slow above 100 mV (102.2 mV, `signoff sim signoff/slicer.toml normalizer_op --corner slow`, schematic). The price is that the input diodes reach moderate inversion sooner, at 200 nA and above, and that the input pairs have half the gate area for matching. The figures after the change are in the README's table.
