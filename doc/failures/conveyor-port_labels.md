# Conveyor layout: port labels on pin shapes alone

## What was seen

The first LVS of the drawn conveyor found six more nets in the layout than in the schematic, and the ports ienv, xsense, drain_sense, vmean and i1 each lacked their device terminals. Magic's extraction gave those ports nodes of zero area.

## Cause

Each label sat on a Metal3 pin rectangle (30/2) that reached 0.6 um below the drawn end of its Metal3 spine. Nets with a single track have spines only 0.4 um long, so the label's point fell on the pin shape alone, and Magic did not join it to the drawn metal.

## Fix

The spine of every port now runs 1 um beyond its last via, and the pin rectangle and its label lie on that drawn end. LVS then matched.
