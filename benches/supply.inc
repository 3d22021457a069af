* SUPPLY AND MASTER BIAS
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Ibias ibias 0 10n
Rbias ibias 0 1G
Cbias ibias 0 1p
