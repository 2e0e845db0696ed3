# cases of tests/cases/specs where the tool is known wrong, from make specs and its search; kind is sign-off for
# a returned sizing that fails its sign-off, refused for a refusal whose search signed off a candidate

[[miss]]
name = "narrow_window"
kind = "refused"
row = "fwhm"
corner = "ss_85_1v08"
reason = "the tool refuses it on the fwhm maximum at ss_85_1v08 and the tuning ratio at ff_m40_1v32 with the design margin of 10 % and the recorded model error of 13.6 % to 15.8 %, but the search's three candidates with the mismatch term alone, 290.0 um2 to 452.8 um2, each gave SIGNOFF PASS; the margins are wider than the model's error on these sizings needs"
