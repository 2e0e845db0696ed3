# sizings of the validation set whose worst FWHM error exceeds 25 %, as measured by make validate

[[miss]]
name = "default"
fwhm_error_pct = 39.3
reason = "the model reads low at every corner and both settings; the buffer edges arrive later in ngspice stage by stage, 48 ps at b1 to 322 ps at g's fall, worst at ff_m40_1v32 with vctrl at 1.2 V"

[[miss]]
name = "hand"
fwhm_error_pct = 68.4
reason = "the model's runt test narrows the vctrl = 0 V pulse, 86 ps and 94 mV against 273 ps and 193 mV at ff_85_1v32, while every node's t50 is within 192 ps; the same case is a listed miss of the model's own tests"

[[miss]]
name = "five_one_large_cell"
fwhm_error_pct = 79.2
reason = "the model takes the characterised delay cell (shunt 0.84 um, capacitor 2.5 um x 2.5 um), not this sizing's 5 um x 5 um capacitor, so each rising delay stage at vctrl = 1.2 V is about 1.8 ns short (d2 at 462 ps against 2236 ps at tt_27_1v20)"

[[miss]]
name = "five_three_large_driver"
fwhm_error_pct = 91.5
reason = "the model takes the characterised delay cell, not this sizing's 1 um x 1 um capacitor, so its rising delay stages at vctrl = 1.2 V are slow (d2 at 869 ps against 456 ps at ss_m40_1v08); at vctrl = 0 V it reads 24 % to 32 % low"

[[miss]]
name = "five_three_long_delay"
fwhm_error_pct = 38.5
reason = "reads low as the default sizing does; at ff_m40_1v32 with vctrl at 1.2 V each rising delay stage at L = 0.6 um is 210 ps to 240 ps later in ngspice, the NAND adds 115 ps and the buffer 173 ps more"

[[miss]]
name = "three_one_small_driver"
fwhm_error_pct = 59.3
reason = "at vctrl = 1.2 V the model takes the characterised delay cell, not this sizing's 1 um x 1 um capacitor, and reads high (d2 at 1187 ps against 580 ps at ss_m40_1v08); at vctrl = 0 V every node is within 30 ps but the model's out crossings behind the 4 um follower are 62 ps late and 75 ps early (ff_m40_1v32)"

[[miss]]
name = "three_three_large_driver"
fwhm_error_pct = 82.0
reason = "the model takes the characterised delay cell, not this sizing's 5 um x 5 um capacitor, so d2 rises at 1187 ps against 5821 ps at ss_m40_1v08 with vctrl at 1.2 V; at vctrl = 0 V it reads 43 % to 58 % low"

[[miss]]
name = "three_three_small_driver"
fwhm_error_pct = 65.5
reason = "the model takes the characterised delay cell, not this sizing's 1 um x 1 um capacitor, so it reads high at vctrl = 1.2 V (d2 at 1187 ps against 579 ps at ss_m40_1v08) and 26 % to 37 % low at vctrl = 0 V"
