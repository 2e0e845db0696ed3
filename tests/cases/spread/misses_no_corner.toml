[[miss]]
name = "hand"
ratio = 0.92
reason = "no corner given"
