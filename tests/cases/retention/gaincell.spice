* gaincell: rendered by python3 -m asaru_pulse render from tests/cases/retention/sizing.json
* 2T gain cell, with a MOS storage capacitor

.subckt gaincell wwl wbl rwl rbl vdd vss
Xmwrite wbl wwl sn vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmread rbl sn rwl vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmcap vss sn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends gaincell
