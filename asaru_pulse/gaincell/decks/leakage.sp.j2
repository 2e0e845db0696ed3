hold leakage of {{ model }} into the storage node, word line high, bit line at the opposite level
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vnode s 0 0
{% for copy in copies %}
vm_{{ copy.index }} s sn_{{ copy.index }} 0
{{ cell.fet("w_" ~ copy.index, ("vdd" if copy.bit == 0 else "0"), "vdd", "sn_" ~ copy.index, "vdd", model, copy.write) }}
{% endfor %}

.control
dc vnode {{ sweep['values'][0] | volts }} {{ sweep.stop | volts }} {{ sweep.step | volts }}
{% for copy in copies %}
{% set outer = copy.index %}
{% for value in sweep['values'] %}
let isn_{{ outer }}_{{ loop.index0 }} = -i(vm_{{ outer }})[{{ loop.index0 }}]
print isn_{{ outer }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
.endc
.end
