[[miss]
name = "hand"
