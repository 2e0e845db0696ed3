pulse bench of pulsegen: one rising edge at each vctrl setting into 50 ohm

xdut in vctrl out vdd vss pulsegen
rload out 0 50
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 0
vin in 0 pulse(0 {vdd} 200p 50p 50p 1u 2u)

* the window follows the sizing: python3 -m asaru_pulse window writes pulse_stop beside the netlist, and a
* missing file stops the run instead of falling back to a fixed window
.include $ROOT/build/pulsegen/pulse_window.spice

.control
* a 5 ps maximum step over the whole window, which holds one pulse; at ss_85_1v08 on the extracted
* tool sizing it gave the FWHM, peak and band share of a 1 ps step within 0.3 % at a quarter of the cost
tran 1p $&pulse_stop 0 5p
meas tran peak_lo max v(out) from=150p
let half = peak_lo / 2
meas tran rise_lo when v(out)=half rise=1
meas tran fall_lo when v(out)=half fall=1
let width_lo = (fall_lo - rise_lo) * 1e12
set width0 = "$&width_lo"
* delay from the middle of the input edge, at 225 ps
let delay_lo = (rise_lo - 225p) * 1e12
set delay0 = "$&delay_lo"
let peak_mv_lo = peak_lo * 1e3
set peak0 = "$&peak_mv_lo"
wrdata pulse_out.txt v(out)

alter vcontrol dc = 1.2
tran 1p $&pulse_stop 0 5p
meas tran peak_hi max v(out) from=150p
let half = peak_hi / 2
meas tran rise_hi when v(out)=half rise=1
meas tran fall_hi when v(out)=half fall=1
let rest_hi = v(out)[length(v(out)) - 1]
let width_hi = (fall_hi - rise_hi) * 1e12
let delay_hi = (rise_hi - 225p) * 1e12
let peak_mv_hi = peak_hi * 1e3
let rest1_mv = rest_hi * 1e3
wrdata pulse_out1.txt v(out)

let fwhm0_ps = $width0
let tuning_ratio = width_hi / fwhm0_ps
let peak_mv = min(peak_mv_hi, $peak0)
echo "fwhm0_ps = $&fwhm0_ps"
echo "fwhm1_ps = $&width_hi"
echo "delay0_ps = $delay0"
echo "delay1_ps = $&delay_hi"
echo "tuning_ratio = $&tuning_ratio"
echo "peak_mv = $&peak_mv"
echo "rest1_mv = $&rest1_mv"
.endc
.end
