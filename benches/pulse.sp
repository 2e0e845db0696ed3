pulse bench of pulsegen: one rising edge at each vctrl setting into 50 ohm

xdut in vctrl out vdd vss pulsegen
rload out 0 50
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 0
vin in 0 pulse(0 {vdd} 200p 50p 50p 5n 10n)

.control
* the pulse lies inside 4 ns at every corner, so a 1 ps maximum step over 4 ns is the whole cost
tran 1p 4n 0 1p
meas tran peak_lo max v(out) from=150p to=4n
let half = peak_lo / 2
meas tran rise_lo when v(out)=half rise=1
meas tran fall_lo when v(out)=half fall=1
let width_lo = (fall_lo - rise_lo) * 1e12
set width0 = "$&width_lo"
let peak_mv_lo = peak_lo * 1e3
set peak0 = "$&peak_mv_lo"
wrdata pulse_out.txt v(out)

alter vcontrol dc = 1.2
tran 1p 4n 0 1p
meas tran peak_hi max v(out) from=150p to=4n
let half = peak_hi / 2
meas tran rise_hi when v(out)=half rise=1
meas tran fall_hi when v(out)=half fall=1
let width_hi = (fall_hi - rise_hi) * 1e12
let peak_mv_hi = peak_hi * 1e3

let fwhm0_ps = $width0
let tuning_ratio = width_hi / fwhm0_ps
let peak_mv = min(peak_mv_hi, $peak0)
echo "fwhm0_ps = $&fwhm0_ps"
echo "fwhm1_ps = $&width_hi"
echo "tuning_ratio = $&tuning_ratio"
echo "peak_mv = $&peak_mv"
.endc
.end
