# cases of tests/cases/specs where the tool is known wrong, from make specs and its search; kind is sign-off for
# a returned sizing that fails its sign-off, refused for a refusal whose search signed off a candidate

[[miss]]
name = "narrow_window"
kind = "refused"
row = "fwhm"
corner = "ss_85_1v08"
reason = "the tool refuses it on the fwhm maximum at ss_85_1v08 and the tuning ratio at ff_m40_1v32 with the design margin of 10 % and the recorded model error of 13.6 % to 15.8 %, but the search's three candidates with the mismatch term alone, 290.0 um2 to 452.8 um2, each gave SIGNOFF PASS; the margins are wider than the model's error on these sizings needs"

[[miss]]
name = "high_peak"
kind = "refused"
row = "fwhm_prediction"
corner = "ss_m40_1v08"
reason = "the check refuses the tool's 484.0 um2 sizing because its uncorrected model reads the FWHM 23.3 % off the wired simulation at ss_m40_1v08 with vctrl at 1.2 V, past 25 % less the wiring difference of 11.66 %, but the search's nearest candidate with the mismatch term alone, 368.8 um2, gave SIGNOFF PASS with fwhm_prediction at most 10.2 %"

[[miss]]
name = "low_peak"
kind = "refused"
row = "fwhm_prediction"
corner = "ss_m40_1v08"
reason = "the check refuses the tool's 257.7 um2 sizing at 19.5 % at ss_m40_1v08 with vctrl at 1.2 V, past the bound of 13.3 %, but two of the search's three candidates with the mismatch term alone, 232.0 um2 and 222.4 um2, gave SIGNOFF PASS"
