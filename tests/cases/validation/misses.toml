# sizings of the validation set whose worst FWHM error exceeds 25 %, as measured by make validate; one marked
# outside lies outside the optimiser's space and its error does not enter the recorded model error

[[miss]]
name = "runt_small_buffer"
fwhm_error_pct = 29.0
outside = true
reason = "a runt at six of ten runs; the model reads the FWHM 29.0 % wide at ss_m40_1v08 with vctrl at 1.2 V, where the driver's gate swings fully, and the model's swing at ff_85_1v32 with vctrl at 0 V is 0.878, below the optimiser's bound of 0.975, so the optimiser never returns it"
