* flatness: normalized amplitude at 20, 63 and 200 nA
.csparam nlevels=3
.include benches/flatness.inc
.end
