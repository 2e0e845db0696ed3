drain current of the driver {{ model }} against gate-source, drain-source and source-bulk voltage
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", geometry) }}

vds d 0 0
vgs g 0 0
vbs b 0 0
{{ devices.fet("dut", "d", "g", "0", "b", model, "dut") }}

.control
{% for vsb in vsb_values %}
alter vbs dc = {{ (-vsb) | volts }}
dc vds {{ vds['values'][0] | volts }} {{ vds.stop | volts }} {{ vds.step | volts }} vgs {{ vgs['values'][0] | volts }} {{ vgs.stop | volts }} {{ vgs.step | volts }}
{% set outer = loop %}
{% for index in range(vgs['values'] | length * vds['values'] | length) %}
let id_{{ outer.index0 }}_{{ index }} = -i(vds)[{{ index }}]
print id_{{ outer.index0 }}_{{ index }}
{% endfor %}
{% endfor %}
.endc
.end
