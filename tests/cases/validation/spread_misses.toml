# sizings of the validation set at corners where the mismatch term reads below the sampled sigma, as
# measured by make validate-mismatch; each entry names the ratio of the model term to the sampled sigma

[[miss]]
name = "hand"
corner = "ss_m40_1v08"
ratio = 0.91
reason = "the model's FWHM on the rendered netlist reads 22 % to 25 % above the copies' mean, which lowers the term as a share; the sampled figure at ff_85_1v32, 0.046 against 0.033 at ff_m40_1v32, is not explained"

[[miss]]
name = "hand"
corner = "ss_85_1v08"
ratio = 0.89
reason = "the model's FWHM on the rendered netlist reads 22 % to 25 % above the copies' mean, which lowers the term as a share; the sampled figure at ff_85_1v32, 0.046 against 0.033 at ff_m40_1v32, is not explained"

[[miss]]
name = "hand"
corner = "ff_m40_1v32"
ratio = 0.89
reason = "the model's FWHM on the rendered netlist reads 22 % to 25 % above the copies' mean, which lowers the term as a share; the sampled figure at ff_85_1v32, 0.046 against 0.033 at ff_m40_1v32, is not explained"

[[miss]]
name = "hand"
corner = "ff_85_1v32"
ratio = 0.65
reason = "the model's FWHM on the rendered netlist reads 22 % to 25 % above the copies' mean, which lowers the term as a share; the sampled figure at ff_85_1v32, 0.046 against 0.033 at ff_m40_1v32, is not explained"

[[miss]]
name = "box_long_line"
corner = "ss_m40_1v08"
ratio = 0.87
reason = "the model's FWHM reads 6 % to 7 % above the copies' mean; not probed further"

[[miss]]
name = "box_long_line"
corner = "ss_85_1v08"
ratio = 0.93
reason = "the model's FWHM reads 6 % to 7 % above the copies' mean; not probed further"

[[miss]]
name = "box_long_line"
corner = "ff_m40_1v32"
ratio = 0.94
reason = "the model's FWHM reads 6 % to 7 % above the copies' mean; not probed further"

[[miss]]
name = "box_long_line"
corner = "ff_85_1v32"
ratio = 0.95
reason = "the model's FWHM reads 6 % to 7 % above the copies' mean; not probed further"

[[miss]]
name = "box_wide_front"
corner = "ss_m40_1v08"
ratio = 0.98
reason = "within the 13 % standard error of a sigma from 30 samples"

[[miss]]
name = "box_wide_front"
corner = "ff_m40_1v32"
ratio = 0.99
reason = "within the 13 % standard error of a sigma from 30 samples"

[[miss]]
name = "box_wide_front"
corner = "ff_85_1v32"
ratio = 0.99
reason = "within the 13 % standard error of a sigma from 30 samples"

[[miss]]
name = "five_one_large_cell"
corner = "ss_m40_1v08"
ratio = 0.89
reason = "the largest delay cell at the cold slow corner; the model's FWHM reads 11 % above the copies' mean"

[[miss]]
name = "five_three_large_driver"
corner = "ss_m40_1v08"
ratio = 0.71
reason = "behind the 150 um driver the first buffer stage amplifies a change of width: a 10 mV threshold probe at ff_m40_1v32 found its pMOS moving the FWHM 6.5 ps per sigma where the model gives 1.7 ps"

[[miss]]
name = "five_three_large_driver"
corner = "ss_85_1v08"
ratio = 0.75
reason = "behind the 150 um driver the first buffer stage amplifies a change of width: a 10 mV threshold probe at ff_m40_1v32 found its pMOS moving the FWHM 6.5 ps per sigma where the model gives 1.7 ps"

[[miss]]
name = "five_three_large_driver"
corner = "ff_m40_1v32"
ratio = 0.73
reason = "behind the 150 um driver the first buffer stage amplifies a change of width: a 10 mV threshold probe at ff_m40_1v32 found its pMOS moving the FWHM 6.5 ps per sigma where the model gives 1.7 ps"

[[miss]]
name = "five_three_large_driver"
corner = "ff_85_1v32"
ratio = 0.73
reason = "behind the 150 um driver the first buffer stage amplifies a change of width: a 10 mV threshold probe at ff_m40_1v32 found its pMOS moving the FWHM 6.5 ps per sigma where the model gives 1.7 ps"

[[miss]]
name = "five_three_long_delay"
corner = "ss_m40_1v08"
ratio = 0.82
reason = "delay inverters at L = 0.6 um, outside the optimiser's space and the tables' L; the model's FWHM reads 16 % above the copies' mean at ss_m40_1v08"

[[miss]]
name = "five_three_long_delay"
corner = "ss_85_1v08"
ratio = 0.96
reason = "delay inverters at L = 0.6 um, outside the optimiser's space and the tables' L; the model's FWHM reads 16 % above the copies' mean at ss_m40_1v08"

[[miss]]
name = "five_three_long_delay"
corner = "ff_m40_1v32"
ratio = 0.91
reason = "delay inverters at L = 0.6 um, outside the optimiser's space and the tables' L; the model's FWHM reads 16 % above the copies' mean at ss_m40_1v08"

[[miss]]
name = "five_three_long_delay"
corner = "ff_85_1v32"
ratio = 0.99
reason = "delay inverters at L = 0.6 um, outside the optimiser's space and the tables' L; the model's FWHM reads 16 % above the copies' mean at ss_m40_1v08"

[[miss]]
name = "three_one_small_driver"
corner = "ss_m40_1v08"
ratio = 0.93
reason = "the model's FWHM reads 24 % above the copies' mean at ss_m40_1v08, which lowers the term as a share"

[[miss]]
name = "three_one_small_driver"
corner = "ss_85_1v08"
ratio = 0.97
reason = "the model's FWHM reads 24 % above the copies' mean at ss_m40_1v08, which lowers the term as a share"

[[miss]]
name = "three_three_large_driver"
corner = "ss_m40_1v08"
ratio = 0.93
reason = "not probed; the same 150 um driver as five_three_large_driver, where a threshold probe found the first buffer stage amplifying a change of width"

[[miss]]
name = "three_three_large_driver"
corner = "ss_85_1v08"
ratio = 0.94
reason = "not probed; the same 150 um driver as five_three_large_driver, where a threshold probe found the first buffer stage amplifying a change of width"

[[miss]]
name = "three_three_large_driver"
corner = "ff_m40_1v32"
ratio = 0.84
reason = "not probed; the same 150 um driver as five_three_large_driver, where a threshold probe found the first buffer stage amplifying a change of width"

[[miss]]
name = "three_three_large_driver"
corner = "ff_85_1v32"
ratio = 0.71
reason = "not probed; the same 150 um driver as five_three_large_driver, where a threshold probe found the first buffer stage amplifying a change of width"
