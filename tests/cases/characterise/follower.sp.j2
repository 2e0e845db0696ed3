driver {{ model }} as a source follower into 50 ohm, gate stepped to vdd
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vsupply vdd 0 {{ vdd | volts }}
vgate g 0 pulse(0 {{ vdd | volts }} 100p 50p 50p 10n 20n)
rload out 0 50
{{ devices.fet("dut", "vdd", "g", "out", "0", model, "dut") }}

.control
tran 1p 2n 0 5p
meas tran settled find v(out) at=2n
let vout = settled
print vout
.endc
.end
