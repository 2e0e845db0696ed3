kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27_1v20"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "retention"
figure = "retention.retention_us"
min = 10

[[spec]]
name = "leakage"
figure = "gaincell.leakage_pa"
max = 5
