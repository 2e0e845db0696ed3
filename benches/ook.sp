ook bench of pulsegen: an 8-bit frame at 1 Mb/s from the Verilog modulator, at each vctrl setting

xdut in vctrl out vdd vss pulsegen
rload out 0 50
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 0

* bit clock high in the first half of each 1 us bit; reset ends before the falling edge that loads the first
* bit, so the frame's bits fill the periods from 1 us to 9 us
vclock clock_level 0 pulse(1 0 0.5u 1n 1n 0.5u 1u)
vreset reset_level 0 pwl(0 1 0.2u 1 0.201u 0)
aclock [clock_level reset_level] [clock reset] logic_level
.model logic_level adc_bridge(in_low=0.5 in_high=0.5)

amodulator [clock reset] [data_edge] modulator
.model modulator d_cosim(simulation="$ROOT/build/ook/ook_modulator.so")

adrive [data_edge] [in] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
* out and in alone are kept, so a long run with a fine step does not hold every node of the extracted netlist;
* in is written for the comparison with the behavioural model
save v(out) v(in)

* a 2 ns maximum step over the 9 us frame; each edge of the bridge is a breakpoint, and the error control
* shortens the step through the pulse that follows
tran 1n 9u 0 2n
wrdata ook_out0.txt v(out)
wrdata ook_in0.txt v(in)

alter vcontrol dc = 1.2
tran 1n 9u 0 2n
wrdata ook_out1.txt v(out)
wrdata ook_in1.txt v(in)
.endc
.end
