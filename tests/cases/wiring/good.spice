* extracted
.subckt pulsegen in vctrl out vdd vss
X0 d1__a_1 in vss__l vss__l sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 d1__a_1 d2__b_2 1e-15
Cw1 d1__a_3 vss__l 2e-15
Cw2 d2__b_2 vss 0.5e-15
Rw0 d1__a_1 d1__a_3 10
.ends
