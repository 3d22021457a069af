# Conveyor: input node clamped above the supply after power-up at high envelope

## What was seen

A flatness run at 200 nA with a looser charge tolerance stopped with "timestep too small; trouble with node vdd" at 1.08 ms, just after the tie opened and the comparator switched. The waveforms up to that point showed the input node ienv at 1.8 V with a 1.2 V supply from 50 us to beyond 1.3 ms, and vlog creeping up at about 0.2 V/ms (run in a scratch folder from the flatness deck at tt, schematic).

## Cause

After power-up the log device's gate vlog is driven only by the drain hold amplifier, whose output current is a fraction of a nanoamp, into the 1.35 pF diode loop capacitor and the gates of the log device and its copies. At 89 nA (the mean of the 200 nA pattern) vlog must rise to about 0.25 V before the log device can take the envelope, which takes over a millisecond. Until then the envelope has nowhere to go but the drain junction of the cascode into the well, forward-biased by 0.6 V. The solver failed while that junction conducted and the comparator's hysteresis switched at the same time; with the envelope ramped up slowly instead, the same deck ran.

## Fix

A thick-oxide NMOS follower from vdd to vlog with its gate on the log device's drain (XMS). While the drain is far above vlog it lifts vlog quickly, and once the hold loop runs its gate-source voltage is at most 0.15 V and it carries about 3 pA at ff and 70 C. ienv now sits at 0.54 V, inside its regulated range, 100 us after the supply ramp at 200 nA.
