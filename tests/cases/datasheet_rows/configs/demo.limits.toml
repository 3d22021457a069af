kind = "models"

[[spec]]
name = "swing"
figure = "swing.volts"
max = 1.5
unit = "V"
about = "Output swing"

[[spec]]
name = "margin"
figure = "margin.mv"
min = 100
unit = "mV"
stretch = true
about = "Margin"
