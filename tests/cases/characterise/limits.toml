kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125

[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
min = 400
unit = "mV"
