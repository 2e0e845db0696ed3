junction admittance of {{ model }} at 100 MHz, drain and source together against their bias, gate and bulk at 0 V
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vstep t 0 dc 0 ac 1
{{ devices.fet("dut", "t", "0", "t", "0", model, "dut") }}

.control
{% for bias in biases %}
alter vstep dc = {{ bias | volts }}
ac lin 1 100meg 100meg
let c_{{ loop.index0 }} = abs(imag(i(vstep))) / (2 * pi * 100e6)
print c_{{ loop.index0 }}
{% endfor %}
.endc
.end
