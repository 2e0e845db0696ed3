line of {{ stages + 1 }} {{ kind }} stages driven by in's edge, vctrl {{ vctrl }} V
{% include "header.sp.j2" %}
{% macro fet(name, drain, gate, source, bulk, model, geometry) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ geometry.w | um }} l={{ geometry.l | um }} nf={{ geometry.nf }} ad={{ geometry.ad | um2 }} as={{ geometry.as | um2 }} pd={{ geometry.pd | um }} ps={{ geometry.ps | um }}
{%- endmacro %}

vsupply vdd 0 {{ vdd | volts }}
vcontrol vctrl 0 {{ vctrl | volts }}
vin n0 0 pwl(0 0 100p 0 150p {{ vdd | volts }})
{% for index in range(stages + 1) %}
{% set input = "n" ~ index %}
{% set output = "n" ~ (index + 1) %}
{{ fet("n" ~ index, output, input, "0", "0", n_model, parts.n) }}
{{ fet("p" ~ index, output, input, "vdd", "vdd", p_model, parts.p) }}
{% if kind == "delay" %}
{{ fet("shunt" ~ index, output, "vctrl", "c" ~ index, "0", shunt_model | default(n_model), parts.shunt) }}
{{ fet("cap" ~ index, "0", "c" ~ index, "0", "0", n_model, parts.cap) }}
{% endif %}
c{{ index }} {{ output }} 0 {{ (load_ff if index == stages else extra_ff) | um }}f
{% endfor %}

.control
tran 1p 30n 0 5p
meas tran t_in when v(n{{ stages }})={{ half | volts }} cross=1
meas tran t_out when v(n{{ stages + 1 }})={{ half | volts }} cross=1
let t50 = t_out - t_in
print t50
.endc
.end
