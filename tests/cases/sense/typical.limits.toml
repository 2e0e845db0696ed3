kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27_1v20"
process = "tt"
vdd = 1.2
temp = 27

