[[miss]]
name = "hand"
corner = "ss_m40_1v08"
ratio = "low"
reason = "the ratio is a word"
