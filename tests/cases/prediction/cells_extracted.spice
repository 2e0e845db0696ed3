* The cells of bench pulse
* pulsegen, extracted by Magic
.subckt pulsegen in vctrl out vdd vss
X0 d1__a_221_1114t0 in__label0xt1 vss__label4xt33 vss__label4xt32 sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.35
X1 d1__a_221_1114t1 in__label0xt3 vdd__label3xt28 vdd__label3xt27 sky130_fd_pr__pfet_01v8_lvt ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.35
Rw0 d1__a_221_1114t0 d1__a_221_1114t1 12.5
Cw0 d1__a_221_1114t0 vss 1.2e-15
Cw1 d1__a_221_1114t1 vdd__label3xt28 6e-16
.ends
