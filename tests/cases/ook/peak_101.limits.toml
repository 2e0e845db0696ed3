kind = "analog"
kit = "sky130"

[[spec]]
name = "peak"
figure = "pulse.peak_mv"
min = 101
unit = "mV"
