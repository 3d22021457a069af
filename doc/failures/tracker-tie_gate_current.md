# Tracker: the tie switch drives vlog up through its gate oxide

## What was seen

At fast, closing the tie switch (ten 0.15u/10u lv NMOS in series, gate at vdd) sent vlog from 45 mV to 0.6 V within 300 us at 4 nA, and I1 to 2.8 uA. The operating point with tie high showed the same state.

## Cause

Gate tunnelling in the thin lv oxide. An lv NMOS with its gate at vdd and its channel near 0.05 V draws about 0.35 nA per um2 at tt and 3 nA per um2 at ff and 70 C (1u/10u: 3.5 nA at tt, 31 nA at fast). The switch's 15 um2 of gate pushed several nA into vlog, more than the drain hold amplifier can sink, and vlog rose until the log and copy gates leaked it away.

## Fix

The tie switch is one sg13_hv_nmos, w=1u l=1u. Its thick oxide draws no measurable gate current, it conducts with 10 to 40 kOhm at tt and fast, and it leaks 0.06 pA at 10 mV across it when off at fast. The same gate current matters for any lv NMOS switch held on near the analog nets (the trim DAC steering switches, for example).
