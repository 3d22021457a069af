# Tracker: a two-stage follower passes vlog inverted above its crossover

## What was seen

A two-stage Miller follower (10 pF as the Miller capacitor) fixed the fast-corner offset, but in the chain at 20 nA and slow vmean moved by 0.41 times vlog at 1 kHz and 0.17 times at 3 kHz, in the opposite direction. The normalized output then fell 2 dB between 1 kHz and 3 kHz, and the ienv to isum bandwidth read 17 to 20 kHz instead of about 60 kHz.

## Cause

Above the right-half-plane zero at gm6/Cc (a few hundred hertz with 0.5 nA in the second stage), the Miller capacitor couples the first-stage node straight to vmean. The follower is then no longer a first-order low-pass, and I2 moves against I1 at data frequencies.

## Fix

The tracker became a current-mirror OTA with its 10 pF from vmean to vss, which has a single dominant pole. vmean now follows vlog by 0.07 at 1 kHz and 0.017 at 3 kHz, as a 75 Hz low-pass should.
