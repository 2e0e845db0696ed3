read device pulling a large capacitor down from vdd, its gate at a stored one and its source at the read level
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vread rwl 0 {{ rwl_low | volts }}
vgate g 0 {{ gate | volts }}
{{ cell.fet("r", "d", "g", "rwl", "0", model, read) }}
cload d 0 {{ load_ff }}f
.ic v(d)={{ vdd | volts }}

.control
tran 1p {{ stop }} 0 {{ max_step }}
meas tran t_drop when v(d)={{ (vdd - drop) | volts }} fall=1
.endc
.end
