threshold of {{ model }} at the end of a write of a zero: gate at the write word line's low level, source at the stored zero
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vgate g 0 {{ gate | volts }}
vsource s 0 {{ source | volts }}
{{ cell.fet("w", "0", "g", "s", "vdd", model, write) }}

.control
op
let vth = abs(@m.xw.m{{ model }}[vth])
print vth
.endc
.end
