idle bench of pulsegen: supply current with no input edge, each input level and vctrl setting

xdut in vctrl out vdd vss pulsegen
rload out 0 50
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 0
vin in 0 0

.control
* operating points only, no time step to state
op
let idle_00 = -i(vsupply) * 1e6
set current_00 = "$&idle_00"
alter vin dc = {vdd}
op
let idle_10 = -i(vsupply) * 1e6
set current_10 = "$&idle_10"
alter vcontrol dc = 1.2
op
let idle_11 = -i(vsupply) * 1e6
set current_11 = "$&idle_11"
alter vin dc = 0
op
let idle_01 = -i(vsupply) * 1e6

let idle_ua = max(max($current_00, $current_10), max($current_11, idle_01))
echo "idle_in0_vctrl0_ua = $current_00"
echo "idle_in1_vctrl0_ua = $current_10"
echo "idle_in1_vctrl1_ua = $current_11"
echo "idle_in0_vctrl1_ua = $&idle_01"
echo "idle_ua = $&idle_ua"
.endc
.end
