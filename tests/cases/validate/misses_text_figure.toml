[[miss]]
name = "hand"
fwhm_error_pct = "about 40"
reason = "no number"
