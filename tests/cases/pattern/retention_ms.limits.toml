kind = "analog"
kit = "sky130"

[[spec]]
name = "retention"
figure = "retention.retention_us"
min = 0.01
unit = "ms"
