retention bench of gaincell: a write and hold of each stored level, stopped at its sense trip

xdut wwl wbl rwl rbl vdd vss gaincell
vsupply vdd 0 {vdd}
vground vss 0 0

* the read scheme's levels (gain-cell document, section Levels and timing)
.param vwl_level = -0.5
.param vrl_level = 0.3
vwl vwl 0 {vwl_level}
vrl vrl 0 {vrl_level}

* bit is the value written; wbl holds it through the write and turns to the opposite level 20 ns after wwl rises
.param bit = 0
vwrite wwl 0 pwl(0 {vdd} 1n {vdd} 1.2n {vwl_level} 101.2n {vwl_level} 101.4n {vdd})
vbit wbl 0 pwl(0 {bit * vdd} 121.4n {bit * vdd} 121.6n {(1 - bit) * vdd})
vread rwl 0 {vdd}
vprecharge rbl 0 {vdd}
.ic v(xdut.sn) = {(1 - bit) * vdd}

* stop levels and ceiling for the built sizing: python3 -m asaru_pulse retention-window writes them, and a
* missing file stops the run
.include $ROOT/build/gaincell/retention_window.spice
bdone done 0 v = time > 101.4n && ({bit} == 0 ? v(xdut.sn) > v(zero_trip) : v(xdut.sn) < v(one_trip)) ? 1 : 0

.control
op
let stop_s = v(ceiling)
set ceiling = "$&stop_s"

* a 1 us maximum step through the hold, which is milliseconds long
stop when v(done) > 0.5
tran 1n $ceiling 0 1u
wrdata retention_zero.txt v(xdut.sn)

delete all
alterparam bit = 1
reset
stop when v(done) > 0.5
tran 1n $ceiling 0 1u
wrdata retention_one.txt v(xdut.sn)
.endc
.end
