one cell of the patched array written to zero and held for 2 us, at tt

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 pre q0 q1 q2 q3 q4 q5 q6 q7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ vdd 0 edram8x8
vsupply vdd 0 {vdd}
vword wwl0 0 pwl(0 {vdd} 10n {vdd} 11n -0.5 111n -0.5 112n {vdd})
vbit wbl0 0 pwl(0 {vdd} 5n {vdd} 6n 0 130n 0 131n {vdd})
vrest wwl1 0 {vdd}
vprecharge pre 0 0
.include rest.sp

.control
tran 1n 2u 0 20n
meas tran zero_written find v(xdut.xr0c0.sn) at=150n
meas tran zero_held find v(xdut.xr0c0.sn) at=2u
.endc
.end
