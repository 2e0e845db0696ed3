* extracted
.subckt pulsegen in
.ends
