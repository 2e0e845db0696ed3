{{ terminal }} charge of {{ model }} over a {{ rest | volts }} V to {{ target | volts }} V {{ terminal }} step, other terminals at {{ rest | volts }} V
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", points[0].dut) }}

vrest r 0 {{ rest | volts }}
vstep t 0 pwl(0 {{ rest | volts }} {{ step_start }} {{ rest | volts }} {{ step_end }} {{ target | volts }})
{% if terminal == "gate" %}
{{ devices.fet("dut", "r", "t", "r", "r", model, "dut") }}
{% else %}
{{ devices.fet("dut", "t", "r", "r", "r", model, "dut") }}
{% endif %}

.control
{% for point in points %}
{% if not loop.first %}
{{ devices.alter("dut", point.dut) }}
reset
{% endif %}
tran 0.1p {{ stop }} 0 {{ max_step }}
meas tran charge integ i(vstep) from=0 to={{ stop }}
meas tran settled find i(vstep) at={{ stop }}
let charge_{{ point.index }} = charge
let settled_{{ point.index }} = settled
print charge_{{ point.index }} settled_{{ point.index }}
{% endfor %}
.endc
.end
