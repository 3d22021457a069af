# Comparator output chatter from the hysteresis steering switches

## What was seen

After the first inverter's NMOS switch became thick oxide, the model bench stopped at every corner with "the comparator shows no hysteresis". Its comparator sweep (benches/model/comparator.sp, slow ramps of 1 nA/ms) showed out rising, falling and rising again within about a microsecond at both thresholds of the ramp with the hysteresis on, at tt and slow. The fit took the first fall after the rise as the lower threshold, so the width came out near zero. With the hysteresis off the output crossed once.

## Cause

When out rises, XM42 (gate g2) turns off and XM39 (gate g1) turns on. Their channel charge lands on the mirror diodes dn and dp, whose copies drive the decision node, and it pushed dec about 30 mV back toward the trip within a microsecond. The steady hysteresis current, which holds the new state, takes about 2 us to move the mirror diodes. The thick-oxide switch (w=2u l=0.45u) gives the first inverter less gain than the former lv switch, so n1 and n2 still sat near mid-supply when the kick arrived, and out followed it back. A longer thick-oxide switch (w=8.8u l=2u) removed the chatter but put 18 um2 of gate on dec and stretched the half-LSB decision to 7.5 cycles at tt.

## Fix

XM39 and XM42 are w=0.3u l=0.3u, a fifth of their former channel charge. The comparator sweep of the model bench, run on copies of its deck with the tt, slow and fast headers, then crossed once at each threshold at every corner, with the thresholds unchanged to 5 pA. The decision branch keeps its figures (`signoff sim signoff/slicer.toml comparator_decision --corner C`, schematic): headroom 168.4, 145.5 and 155.9 mV and decision times of 1.40, 1.37 and 1.55 cycles at tt, slow and fast.
