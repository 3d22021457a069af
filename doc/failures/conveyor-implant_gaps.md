# Conveyor layout: implant gaps between PMOS units

## What was seen

The first DRC of the drawn conveyor gave 36 pSD.b errors (pSD space 0.31 um) along every PMOS row, and 5 NW.e errors at the right ends of the well tap strips.

## Cause

The kit's pmos PCell draws its own pSD 0.18 um beyond the active area, so two units placed 0.5 um apart leave a 0.14 um gap between their implants. The tap strips ended 0.3 um past the last unit while the well ended 0.5 um past it, which left 0.2 um of NWell beyond the N+ tap against the 0.24 um that NW.e asks for.

## Fix

Each PMOS row gets one pSD rectangle over the implants of all its units, and every well reaches at least 0.3 um past the end of its tap strip. DRC is then clean.
