hold current into the storage node of one write device of {{ write.w | um }} um at the cell's bias
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vnode sn 0 {{ level | volts }}
{{ cell.fet("w", "vdd", "vdd", "sn", "vdd", model, write) }}

.control
op
let i_sn = i(vnode)
print i_sn
.endc
.end
