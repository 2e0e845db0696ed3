energy bench of pulsegen: supply energy over one 1 us period holding one pulse

xdut in vctrl out vdd vss pulsegen
rload out 0 50
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 0
vin in 0 pulse(0 {vdd} 10n 50p 50p 500n 1u)

.control
* a 0.2 ns maximum step; the source's edges are breakpoints, and the error control
* shortens the step through each pulse, so the 1 us span costs about 5000 steps
tran 10p 1010n 10n 0.2n
meas tran charge_lo integ i(vsupply) from=10n to=1010n
let energy_lo = -charge_lo * v(vdd)[0] * 1e12
set energy0 = "$&energy_lo"

alter vcontrol dc = 1.2
tran 10p 1010n 10n 0.2n
meas tran charge_hi integ i(vsupply) from=10n to=1010n
let energy_hi = -charge_hi * v(vdd)[0] * 1e12

let energy_pj = max(energy_hi, $energy0)
echo "energy_lo_pj = $energy0"
echo "energy_hi_pj = $&energy_hi"
echo "energy_pj = $&energy_pj"
.endc
.end
