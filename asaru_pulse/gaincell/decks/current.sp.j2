read current of {{ model }} against its gate, source at the read word line's low level, drain at vdd
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vread rwl 0 {{ rwl_low | volts }}
vgate g 0 0
{% for copy in copies %}
vm_{{ copy.index }} vdd d_{{ copy.index }} 0
{{ cell.fet("r_" ~ copy.index, "d_" ~ copy.index, "g", "rwl", "0", model, copy.read) }}
{% endfor %}

.control
dc vgate {{ sweep['values'][0] | volts }} {{ sweep.stop | volts }} {{ sweep.step | volts }}
{% for copy in copies %}
{% set outer = copy.index %}
{% for value in sweep['values'] %}
let iread_{{ outer }}_{{ loop.index0 }} = i(vm_{{ outer }})[{{ loop.index0 }}]
print iread_{{ outer }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
.endc
.end
