* flatness_wide: normalized amplitude at 20, 63, 200 and 600 nA
.csparam nlevels=4
.include benches/flatness.inc
.end
