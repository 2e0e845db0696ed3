kind = "analog"
kit = "sky130"

[[spec]]
name = "peak"
figure = "pulse.peak_mv"
min = 0.1
unit = "V"
