* test netlist in the form of an extraction: every node 2 fF to vss, g and out coupled by 1 fF
.subckt pulsegen in vctrl out vdd vss
Cw0 d1__a_0t0 vss 2e-15
Cw1 d2__a_1t0 vss 2e-15
Cw2 d3__a_2t0 vss 2e-15
Cw3 c1__a_3t0 vss 2e-15
Cw4 c2__a_4t0 vss 2e-15
Cw5 c3__a_5t0 vss 2e-15
Cw6 nd__a_6t0 vss 2e-15
Cw7 nm__a_7t0 vss 2e-15
Cw8 g__a_8t0 vss 2e-15
Cw9 out__a_9t0 vss 2e-15
Cw10 in__a_10t0 vss 2e-15
Cw11 vctrl__a_11t0 vss 2e-15
Cw12 g__a_9t1 out__label2xt0 1e-15
.ends
