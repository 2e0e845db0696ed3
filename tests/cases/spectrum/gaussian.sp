gaussian pulse of 100 ps fwhm for the band-share hand check

.param sigma = {100p / (2 * sqrt(2 * ln(2)))}
bpulse out 0 v = exp(-0.5 * ((time - 500p) / sigma) ^ 2)
rload out 0 50
bedge in 0 v = time / 1n
rin in 0 1k

.control
tran 2p 1n 0 2p
wrdata gaussian.txt v(out) v(in)
.endc
.end
