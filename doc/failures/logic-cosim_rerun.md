# Trim logic: the co-simulated search runs once a session

## What was seen

The first sequence testbench for circuits/trim_logic.spice ran `op` and then `tran` in its control section. The operating point was fine, but the transient never started a search. ngspice printed "This VVP simulation has already run and can not be reused", then "mismatched XSPICE/co-simulator input counts: 5/0" and the same for the outputs. The outputs stayed at 0 V for the whole run, with no error, so only the failed measures showed it. Putting `reset` between two transients gives the same messages.

## Cause

The Icarus engine behind d_cosim (libvvp) runs one simulation per ngspice session. The first analysis uses it up, and every later analysis sees a model with no ports, whose outputs rest at the bridges' low level.

## Fix

Every deck that instantiates trim_logic runs exactly one analysis, a single `tran`. The operating point is read from the first point of that transient (`v(d4)[0]` and so on), which is the operating point that ngspice solves before the transient. A bench that sweeps, trims and sweeps again must do all three inside one transient.
