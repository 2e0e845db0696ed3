pattern bench of edram8x8: write all-ones, all-zeros and checkerboard columns, hold, read every row

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 pre q0 q1 q2 q3 q4 q5 q6 q7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd vss edram8x8
vsupply vdd 0 {vdd}
vground vss 0 0

* word-line levels of the gain cell's port table
.param vwl=-0.5 vrl=0.3

* the controller starts its sequence when reset falls
vreset reset_level 0 pwl(0 1 10n 1 11n 0)
areset [reset_level] [reset] logic_level
.model logic_level adc_bridge(in_low=0.5 in_high=0.5)

acontroller [reset]
+ [wwl_d7 wwl_d6 wwl_d5 wwl_d4 wwl_d3 wwl_d2 wwl_d1 wwl_d0
+ rwl_d7 rwl_d6 rwl_d5 rwl_d4 rwl_d3 rwl_d2 rwl_d1 rwl_d0
+ wbl_d7 wbl_d6 wbl_d5 wbl_d4 wbl_d3 wbl_d2 wbl_d1 wbl_d0
+ pre_d] controller
.model controller d_cosim(simulation="$ROOT/build/array/row_controller.so")

awrite_word [wwl_d0 wwl_d1 wwl_d2 wwl_d3 wwl_d4 wwl_d5 wwl_d6 wwl_d7] [wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7] write_word
.model write_word dac_bridge(out_low={vwl} out_high={vdd} t_rise=1n t_fall=1n)
aread_word [rwl_d0 rwl_d1 rwl_d2 rwl_d3 rwl_d4 rwl_d5 rwl_d6 rwl_d7] [rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7] read_word
.model read_word dac_bridge(out_low={vrl} out_high={vdd} t_rise=1n t_fall=1n)
abit [wbl_d0 wbl_d1 wbl_d2 wbl_d3 wbl_d4 wbl_d5 wbl_d6 wbl_d7 pre_d] [wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 pre] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.control
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
+ v(vdd) v(xdut.xr7c0.sn) v(xdut.xr7c1.sn)

* a 100 ns maximum step over the 78 us pattern; the bridge edges are breakpoints, and the error control
* shortens the step where a bit line falls
tran 10n 78u 0 100n

* the stored levels of the last row written, a one in column 0 and a zero in column 1; both nets are labelled in the
* array's top cell, since a run under a layout fault can probe no other inner net
let sn_r7c0 = v(xdut.xr7c0.sn)
let sn_r7c1 = v(xdut.xr7c1.sn)
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
+ v(vdd) sn_r7c0 sn_r7c1
.endc
.end
