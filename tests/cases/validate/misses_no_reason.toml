[[miss]]
name = "hand"
fwhm_error_pct = 41.3
