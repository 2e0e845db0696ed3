[[miss]]
name = "hand"
corner = "ss_m40_1v08
ratio = 0.92
