* SUPPLY RAMP FROM ZERO AND MASTER BIAS
* ngspice finds no DC operating point with the comparator's hysteresis on, so the
* whole-slicer decks start from zero supply and let the circuit power up.
.param ramp_time=50u
Vsupply vsupply 0 PWL(0 0 {ramp_time} {vdd})
Rsupply vsupply vdd 1
Ibias ibias 0 10n
Rbias ibias 0 1G
Cbias ibias 0 1p
