kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27_1v20"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_m40_1v08"
process = "tt"
vdd = 1.08
temp = -40

[[corner]]
name = "tt_m40_1v20"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "tt_m40_1v32"
process = "tt"
vdd = 1.32
temp = -40

[[corner]]
name = "tt_85_1v08"
process = "tt"
vdd = 1.08
temp = 85

[[corner]]
name = "tt_85_1v20"
process = "tt"
vdd = 1.2
temp = 85

[[corner]]
name = "tt_85_1v32"
process = "tt"
vdd = 1.32
temp = 85

[[corner]]
name = "ss_m40_1v08"
process = "ss"
vdd = 1.08
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_m40_1v20"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_m40_1v32"
process = "ss"
vdd = 1.32
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_85_1v08"
process = "ss"
vdd = 1.08
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_85_1v20"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_85_1v32"
process = "ss"
vdd = 1.32
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_m40_1v08"
process = "ff"
vdd = 1.08
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_m40_1v20"
process = "ff"
vdd = 1.2
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_m40_1v32"
process = "ff"
vdd = 1.32
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_85_1v08"
process = "ff"
vdd = 1.08
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_85_1v20"
process = "ff"
vdd = 1.2
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_85_1v32"
process = "ff"
vdd = 1.32
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "fwhm"
figure = "pulse.fwhm0_ps"
min = 100
max = 1000
unit = "ps"
about = "pulse FWHM across the 50 ohm load at Vctrl = 0 V"

[[spec]]
name = "tuning_ratio"
figure = "pulse.tuning_ratio"
min = 1.5
about = "FWHM at Vctrl = 1.2 V over FWHM at Vctrl = 0 V"

[[spec]]
name = "peak"
figure = "pulse.peak_mv"
min = 100
unit = "mV"
about = "pulse peak across the 50 ohm load, lower of the two Vctrl settings"

[[spec]]
name = "energy"
figure = "energy.energy_pj"
max = 6
unit = "pJ"
about = "supply energy per pulse at a 1 MHz pulse rate, higher of the two Vctrl settings"

[[spec]]
name = "idle_current"
figure = "idle.idle_ua"
max = 2
unit = "uA"
corners = ["tt_27_1v20"]
reason = "the specification sets the idle supply current at the typical corner and 27 C only"
about = "supply current with no edge at the input, worst input level and Vctrl"

[[spec]]
name = "area"
figure = "pulsegen.area_um2"
max = 6000
unit = "um2"
about = "layout bounding box"

[[spec]]
name = "fwhm_prediction"
figure = "pulse.fwhm_error_pct"
max = 25
unit = "%"
about = "sizing model's FWHM against ngspice, worse of the two Vctrl settings"

[[spec]]
name = "ook"
figure = "ook.bit_errors"
max = 0
about = "bits of a fixed OOK frame at 1 Mb/s that do not give exactly one pulse each"

[[spec]]
name = "fwhm_spread"
figure = "pulse.fwhm0_ps"
samples = 30
statistic = "sigma/mean"
max = 0.10
stretch = true
about = "sigma over mean of the FWHM at Vctrl = 0 V, 30 mismatch samples"

[[spec]]
name = "band_share"
figure = "pulse.band_share"
stretch = true
about = "share of the filtered pulse energy between 3 and 10 GHz at Vctrl = 0 V"
