* SUPPLY RAMP FROM ZERO AND MASTER BIAS
.param ramp_time=50u
Vsupply vsupply 0 PWL(0 0 {ramp_time} {vdd})
Rsupply vsupply vdd 1
Ibias ibias 0 10n
Rbias ibias 0 1G
Cbias ibias 0 1p
