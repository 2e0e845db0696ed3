drain-source resistance of {{ model }} fully on, over the output swing
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vrail r 0 {{ rail | volts }}
vgate g 0 {{ gate | volts }}
{% if rail == 0 %}
vds d 0 0
{% else %}
vds r d 0
{% endif %}
{{ devices.fet("dut", "d", "g", "r", "r", model, "dut") }}

.control
dc vds {{ vds['values'][0] | volts }} {{ vds.stop | volts }} {{ vds.step | volts }}
{% for value in vds['values'] %}
let id_{{ loop.index0 }} = -i(vds)[{{ loop.index0 }}]
print id_{{ loop.index0 }}
{% endfor %}
.endc
.end
