kind = "analog"
kit = "sky130"

[[spec]]
name = "pattern"
figure = "pattern.errors"
max = 0
