small-signal resistance of the shunt {{ model }} with its gate at vctrl, against the source level
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vcontrol g 0 {{ vctrl | volts }}
vsource s 0 0
vdrain d s {{ offset | volts }}
{{ devices.fet("dut", "d", "g", "s", "0", model, "dut") }}

.control
{% for level in levels %}
alter vsource dc = {{ level | volts }}
op
let r_{{ loop.index0 }} = {{ offset | volts }} / abs(i(vdrain))
print r_{{ loop.index0 }}
{% endfor %}
.endc
.end
