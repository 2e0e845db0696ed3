[[miss]]
name = "hand"
fwhm_error_pct = 41.3
reason = "the model's ramps narrow this pulse too far"
outside = "yes"
