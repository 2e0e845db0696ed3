kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27_1v20"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "noise"
figure = "noise.vrms"
max = 1
