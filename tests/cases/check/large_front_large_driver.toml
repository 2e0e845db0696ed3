# the sizing of design review R27 held against sign-off on its extracted layout (R33)
sizing = "tests/cases/validation/large_front_large_driver.json"
corner = "ff_m40_1v32"
signoff_fwhm_ps = 239.68
signoff_command = "signoff sim build/specs/r27/r27.toml pulse --corner ff_m40_1v32, on the build of the document Model validation, section Results"
tolerance_pct = 2.0
returned = false
reason = "this layout meets every row of the locked limits after extraction (SIGNOFF PASS, fwhm_prediction at most 15.7 %), but the check never returns it for the locked specification: the model-only step proposes a sizing of 308.1 um2 with three delay and three buffer stages, which the check accepts in its first round, and this one is 602.2 um2; the specification outside the project for which the tool returned it at 2e0b400 is not kept"
