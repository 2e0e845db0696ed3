gate charge of the MOS capacitor {{ model }} along a slow gate ramp, other terminals at 0 V
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vstep t 0 pwl(0 0 {{ ramp }} {{ top | volts }})
{{ devices.fet("dut", "0", "t", "0", "0", model, "dut") }}

.control
tran 1p {{ ramp }} 0 2p
{% for level in levels %}
meas tran charge integ i(vstep) from=0 to={{ level / top }}*{{ ramp }}
let q_{{ loop.index0 }} = abs(charge)
print q_{{ loop.index0 }}
{% endfor %}
.endc
.end
