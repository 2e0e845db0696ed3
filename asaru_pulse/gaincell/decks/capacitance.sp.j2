storage node capacitance of the gain cell's parts at hold bias, admittance at 100 MHz against the node's level
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vnode s 0 dc 0 ac 1
{% for copy in copies %}
vm_{{ copy.index }} s sn_{{ copy.index }} 0
{% if copy.part == "read" %}
{{ cell.fet("r_" ~ copy.index, "vdd", "sn_" ~ copy.index, "vdd", "0", read_model, copy.device) }}
{% elif copy.part == "capacitor" %}
{{ cell.fet("c_" ~ copy.index, "0", "sn_" ~ copy.index, "0", "0", read_model, copy.device) }}
{% else %}
{{ cell.fet("w_" ~ copy.index, ("vdd" if copy.bit == 0 else "0"), "vdd", "sn_" ~ copy.index, "vdd", write_model, copy.device) }}
{% endif %}
{% endfor %}

.control
{% for bias in biases %}
{% set outer = loop.index0 %}
alter vnode dc = {{ bias | volts }}
ac lin 1 100meg 100meg
{% for copy in copies %}
let c_{{ copy.index }}_{{ outer }} = abs(imag(i(vm_{{ copy.index }}))) / (2 * pi * 100e6)
print c_{{ copy.index }}_{{ outer }}
{% endfor %}
{% endfor %}
.endc
.end
