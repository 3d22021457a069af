# Tracker: NMOS mirrors at a fraction of a nA when fast and hot

## What was seen

The first tracker was a five-transistor PMOS-input OTA with a 0.32 nA tail and an NMOS mirror of two 0.15u/10u devices. At fast its operating point settled with vmean at 55 mV while vlog was at 242 mV. With a longer mirror (L = 100 um) it tracked, but the offset was -29 mV for vlog above 0.2 V and -5 mV at 50 mV. At L = 200 um it was still -11 to -18 mV.

## Cause

An lv NMOS of L = 10 um conducts about 1 nA at VGS = 0 at ff and 70 C, whatever its width (0.95 nA at 0.15 um, 1.05 nA at 1 um). The mirror output leaked more than the whole tail, which latched vmean low. With longer devices the diode still sits at 30 to 55 mV, in partial saturation, while the output device sees vmean across it, so the mirror ratio changed with the level.

## Fix

The tracker is a current-mirror OTA. Both NMOS diodes (10 devices of 0.5u/10u in series) sit in the same state and each feeds one output path, so most of their error is common. Over the vlog range that each corner covers from 4 nA to 600 nA, the offset is now +1.8 to +0.7 mV at tt, +0.8 to +0.4 mV at slow and +17 to +4 mV at fast. At fast it is +10 mV at 75 mV (the mean of a 20 nA pattern) and +5 mV at 0.2 V, because the pull-down device has only vmean across it. Mirrors in the conveyor's amplifiers use L = 20 to 40 um, where the tail currents are larger.
