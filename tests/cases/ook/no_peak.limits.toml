kind = "analog"
kit = "sky130"

[[spec]]
name = "fwhm"
figure = "pulse.fwhm0_ps"
min = 150
unit = "ps"
