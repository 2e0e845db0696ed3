.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
Mn d g s b nmodel l={l} w={w}
.ends sky130_fd_pr__nfet_01v8_lvt

.model nmodel.1 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7
+ wmax = 1E-3 version = 4.5
