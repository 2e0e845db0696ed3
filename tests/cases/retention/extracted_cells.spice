* gaincell, extracted by Magic
.subckt gaincell wwl wbl rwl rbl vdd vss
X0 vss sn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=3.08 as=0.725 ps=6.16 w=1.25 l=1.25
X1 wbl wwl sn vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X2 rwl sn rbl vss sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
Cw0 rbl rwl 1.7573e-16
Cw1 rbl sn 6.421e-17
Cw2 rbl vdd 1.1585e-16
Cw3 rbl vss 3.5523e-16
Cw4 rbl wbl 6.644e-17
Cw5 rbl wwl 5.506e-17
Cw6 rwl sn 1.1551e-16
Cw7 rwl vdd 2.629e-17
Cw8 rwl vss 3.7374e-16
Cw9 rwl wbl 5.78e-17
Cw10 rwl wwl 1.3165e-16
Cw11 sn vdd 2.7049e-16
Cw12 sn vss 6.9336e-16
Cw13 sn wbl 9.766e-17
Cw14 sn wwl 1.3235e-16
Cw15 vdd vss 1.16348e-15
Cw16 vdd wbl 1.2438e-16
Cw17 vdd wwl 2.966e-16
Cw18 vss wbl 3.5502e-16
Cw19 vss wwl 2.283e-16
Cw20 wbl wwl 9.059e-17
.ends gaincell
