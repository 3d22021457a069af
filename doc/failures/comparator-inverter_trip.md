# Comparator inverter tripping too low for the decision branch when fast

The first starved inverter (XM17 to XM20) reads the decision node dec. Its trip sets the voltage at which the decision branch must still have both sides saturated, so the NMOS copy (XM16A-D) needs the trip at least 4 UT plus 100 mV above vss, and the PMOS cascode XM12 needs it as far below dc.

## What was seen

- At the fast corner the comparator_decision bench gave a headroom of 70.9 mV. The inverter tripped with dec at 0.19 V, which left the NMOS copy 71 mV over its 4 UT (118 mV at 70 C). The same bench gave 168.6 mV at tt and 173.5 mV at slow.
- With XM19 at l=10u instead of 4u the trip at fast rose to about 0.22 V, but the bench then found no output crossing on its fine ramp. With dec high, n1 stopped at 0.15 to 0.20 V instead of near 0.1 V, which is close to the trip of the second inverter, and out stayed high. Two l=10u switches in series (trip near 0.27 V) failed in the same way.

## Cause

- An lv NMOS at ff and 70 C carries 10 nA with only about 0.11 V from gate to source, even at W/L 0.015. Most of the 0.19 V came from a3 instead. XM20 (w=0.5u) sinks nearly the same current as XM17, so at the trip it sat at the edge of saturation with a3 near 0.1 V. In DC sweeps of the inverter alone, run outside the project's benches, a 20% wider XM20 moved the fast trip with an l=10u switch from 0.22 V to 0.19 V, and twice the width moved it to 0.14 V. The trip therefore depended on the ratio of two bias devices.
- With dec near 1 V, the thin gate of XM19 passes 0.6 nA (l=4u) to 1.1 nA (l=10u) of tunnelling current into n1 and a3 at fast. XM20 had no spare current to sink it, so n1 rose as the switch got longer.

## Fix

- XM19 is a thick-oxide sg13_hv_nmos, w=2u l=0.45u. Its threshold sets the trip at 0.37 V (fast), 0.48 V (tt) and 0.57 V (slow), and its gate current is in the femtoamps. The width holds the slow trip below the edge of XM12.
- XM20 is twice as wide (w=1u l=10u), so XM17 alone sets the inverter current and a3 stays below 35 mV at the trip. The trip no longer depends on the ratio of XM17 to XM20, and n1 falls to about 30 mV when dec is high.

The device count stays at 95 transistors. Schematic runs of `signoff sim signoff/slicer.toml comparator_decision --corner C` give:

| Corner | Headroom | Limiting device | dec at the trip | Decision time | Supply current |
|---|---|---|---|---|---|
| tt | 168.4 mV | PMOS copy XM11 | 0.48 V | 1.26 cycles | 17.7 nA |
| slow | 145.8 mV | cascode XM12 | 0.57 V | 1.52 cycles | 13.2 nA |
| fast | 155.9 mV | PMOS copy XM11 | 0.37 V | 1.56 cycles | 40.5 nA |
| fast at 1.08 V | 149.7 mV | PMOS copy XM11 | 0.37 V | 1.07 cycles | 37.3 nA |

Before the change the decision times were 2.04 (tt), 1.71 (slow) and 1.66 (fast) cycles.

The faster decision also narrows the hysteresis that the offset deck reads, because that deck ramps at 10 nA/ms and part of its width is delay. On mismatch sample 1 at tt the deck gave 6.90% of IB, against 7.15% with the former inverter. A copy of that sample's deck with the ramp four times slower, run outside the project's benches, gave 5.49% for both inverters, so the hysteresis currents themselves are unchanged.
