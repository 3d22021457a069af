include = "signoff/demo.limits.toml"

[[spec]]
name = "offset"
figure = "offset.pct"
min = -3
max = 3
unit = "%"
about = "Offset"

[[goal]]
figure = "total"
value = "spec.swing + spec.offset"
max = 2
