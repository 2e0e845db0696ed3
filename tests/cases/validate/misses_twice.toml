[[miss]]
name = "hand"
fwhm_error_pct = 41.3
reason = "the model's ramps narrow this pulse too far"

[[miss]]
name = "hand"
fwhm_error_pct = 40.0
reason = "the same sizing again"
