kind = "analog"
kit = "sky130"
name = "core"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "rail_amplitude"
figure = "core.amp_mv"
min = 260
unit = "mV"
about = "full-code fundamental of the lower rail"
