{{ kind }} stage driven by an identical stage, output {{ edge }}, vctrl {{ vctrl }} V
{% include "header.sp.j2" %}
{% macro fet(name, drain, gate, source, bulk, model, geometry) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ geometry.w | um }} l={{ geometry.l | um }} nf={{ geometry.nf }} ad={{ geometry.ad | um2 }} as={{ geometry.as | um2 }} pd={{ geometry.pd | um }} ps={{ geometry.ps | um }}
{%- endmacro %}

vsupply vdd 0 {{ vdd | volts }}
vcontrol vctrl 0 {{ vctrl | volts }}
vin in 0 pwl(0 {{ start | volts }} 100p {{ start | volts }} 150p {{ target | volts }})
{% for stage, input, output in (("front", "in", "a"), ("dut", "a", "y")) %}
{{ fet(stage ~ "_n", output, input, "0", "0", n_model, parts.n) }}
{{ fet(stage ~ "_p", output, input, "vdd", "vdd", p_model, parts.p) }}
{% if kind == "delay" %}
{{ fet(stage ~ "_shunt", output, "vctrl", "c" ~ output, "0", n_model, parts.shunt) }}
{{ fet(stage ~ "_cap", "0", "c" ~ output, "0", "0", n_model, parts.cap) }}
{% endif %}
{% endfor %}
cfront a 0 {{ front_load_ff | um }}f
cload y 0 {{ load_ff | um }}f

.control
tran 1p 20n 0 5p
meas tran a_half when v(a)={{ half | volts }} cross=1
meas tran y_half when v(y)={{ half | volts }} cross=1
let t50 = y_half - a_half
print t50
.endc
.end
