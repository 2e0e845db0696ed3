# sizings of the validation set whose worst FWHM error exceeds 25 %, as measured by make validate; one marked
# outside lies outside the optimiser's space and its error does not enter the recorded model error

[[miss]]
name = "five_three_long_delay"
fwhm_error_pct = 33.4
outside = true
reason = "the delay inverters are at L = 0.6 um, while the stage tables are characterised at L = 0.35 um, which the optimiser now holds for every device; the model reads 33 % low at ff_m40_1v32 with vctrl at 1.2 V"
