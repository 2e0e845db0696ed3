* the gain cell in the form of a netlist of signoff extract, written for the tests
.subckt gaincell wwl wbl rwl rbl vdd vss
X0 vss sn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=3.08 as=0.725 ps=6.16 w=1.25 l=1.25
X1 wbl wwl sn vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X2 rwl sn rbl vss sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
Cw0 rbl rwl 2e-16
Cw1 sn wwl 1e-16
Cw2 vss sn 5e-16
Cw3 sn wbl 1e-16
Cw4 vdd vss 1e-15
Cw5 sn vss 1e-16
.ends gaincell
