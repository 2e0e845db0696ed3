{{ terminal }} admittance of {{ model }} at 100 MHz against the {{ terminal }} bias, other terminals at {{ rest | volts }} V
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vrest r 0 {{ rest | volts }}
vstep t 0 dc {{ rest | volts }} ac 1
{% if terminal == "gate" %}
{{ devices.fet("dut", "r", "t", "r", "r", model, "dut") }}
{% else %}
{{ devices.fet("dut", "t", "r", "r", "r", model, "dut") }}
{% endif %}

.control
{% for bias in biases %}
alter vstep dc = {{ bias | volts }}
ac lin 1 100meg 100meg
let c_{{ loop.index0 }} = abs(imag(i(vstep))) / (2 * pi * 100e6)
print c_{{ loop.index0 }}
{% endfor %}
.endc
.end
