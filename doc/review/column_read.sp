read bit line of one gain-cell column, read devices only
* the stored levels are sources on the read gates: sn1 on the selected cell and on the
* first ones-1 unselected cells, sn0 on the rest; the bit line starts precharged
vdd vdd 0 {vdd}
vrwl rwl 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xsel rbl sn rwl 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
vsn sn 0 {selected}
xu1 rbl g1 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu2 rbl g2 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu3 rbl g3 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu4 rbl g4 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu5 rbl g5 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu6 rbl g6 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xu7 rbl g7 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
vg1 g1 0 {ones > 1 ? sn1 : sn0}
vg2 g2 0 {ones > 2 ? sn1 : sn0}
vg3 g3 0 {ones > 3 ? sn1 : sn0}
vg4 g4 0 {ones > 4 ? sn1 : sn0}
vg5 g5 0 {ones > 5 ? sn1 : sn0}
vg6 g6 0 {ones > 6 ? sn1 : sn0}
vg7 g7 0 {ones > 7 ? sn1 : sn0}
cbl rbl 0 10f
.ic v(rbl)={vdd}
.control
tran 10p 100n 0 1n uic
meas tran rbl_21ns find v(rbl) at=21n
meas tran rbl_100ns find v(rbl) at=100n
.endc
.end
