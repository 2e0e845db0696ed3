off-current of {{ model }} with the gate at the source, against drain-source voltage
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", points[0].dut) }}

vrail r 0 {{ rail | volts }}
{% if rail == 0 %}
vds d 0 0
{% else %}
vds r d 0
{% endif %}
{{ devices.fet("dut", "d", "r", "r", "r", model, "dut") }}

.control
{% for point in points %}
{% if not loop.first %}
{{ devices.alter("dut", point.dut) }}
reset
{% endif %}
dc vds {{ vds['values'][0] | volts }} {{ vds.stop | volts }} {{ vds.step | volts }}
{% for value in vds['values'] %}
let ioff_{{ point.index }}_{{ loop.index0 }} = -i(vds)[{{ loop.index0 }}]
print ioff_{{ point.index }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
.endc
.end
