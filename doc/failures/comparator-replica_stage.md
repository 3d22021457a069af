# Comparator gain stage tripping at the saturation edge of the NMOS copy

The decision branch lost its NMOS cascode (XM15), so that it holds one cascode as the specification asks. The first starved inverter was first replaced with a replica gain stage: a third PMOS copy of the follower current (w=4u l=1u, gate on dn) as the load, and one NMOS (w=0.15u l=10u, gate on dec) whose W/L is within 20% of the dp stack. It was meant to trip with dec at the voltage of dp at every corner.

## What was seen

- At tt, on a slow ramp of the test current, the stage output crossed half the supply with dec at about 0.10 V, while dp sat at 0.18 V.
- 4 UT at 27 C is 103 mV, so the NMOS copy (XM16A-D) was at the edge of saturation at the trip, with no headroom left. At the fast corner, where dp sits near 0.12 V, the trip would fall below 4 UT.

## Cause

The 0.15 um NMOS carries far more current than its drawn W/L suggests against the 0.5 um units of the dp stack. With the same current it needs about 80 mV less gate voltage, so matching W/L does not match the trip voltage.

## Fix

The first starved inverter (XM17-XM20) stayed as the gain stage after dec. With the NMOS cascode gone dec can fall to the rail, and the inverter trips at 0.38 V (tt), 0.52 V (slow) and 0.19 V (fast), inside the range where both sides of the branch stay saturated. The schematic runs of the comparator_decision bench give a headroom of 169 mV (tt), 174 mV (slow) and 71 mV (fast) over 4 UT, against 6 mV at slow with the two cascodes. The 71 mV at fast was later lifted to 156 mV (failure note "Comparator inverter tripping too low for the decision branch when fast").
