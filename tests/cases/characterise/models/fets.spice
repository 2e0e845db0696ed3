* bins of the n device listed widest first, of the p device narrowest first

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l=1 w=1 nf=1
Mn d g s b nmodel l={l} w={w} nf={nf}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l=1 w=1 nf=1
Mp d g s b pmodel l={l} w={w} nf={nf}
.ends sky130_fd_pr__pfet_01v8_lvt

.model nmodel.1 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 1E-3 version = 4.5
.model nmodel.2 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 6E-7
+ wmax = 1E-6 version = 4.5
.model nmodel.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 3.5E-7 wmin = 3E-7
+ wmax = 6E-7 version = 4.5

.model pmodel.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 6E-7
+ wmax = 1E-6 version = 4.5
.model pmodel.2 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 1E-3 version = 4.5
.model pmodel.3 pmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 3E-7
+ wmax = 6E-7 version = 4.5
