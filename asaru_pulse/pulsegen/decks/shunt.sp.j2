{{ model }} as the delay cell's shunt: on-resistance, leakage with the gate low, gate and junction charge
{% include "header.sp.j2" %}
{% macro fet(name, drain, gate, source, geometry) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} 0 {{ model }} w={{ geometry.w | um }} l={{ geometry.l | um }} nf={{ geometry.nf }} ad={{ geometry.ad | um2 }} as={{ geometry.as | um2 }} pd={{ geometry.pd | um }} ps={{ geometry.ps | um }}
{%- endmacro %}

vgate_on on 0 {{ vctrl | volts }}
{% for point in points %}
{% set k = point.index %}

* {{ point.dut.w | um }} um
von_{{ k }} don_{{ k }} 0 {{ on_vds | volts }}
{{ fet("on_" ~ k, "don_" ~ k, "on", "0", point.dut) }}
vleak_{{ k }} dleak_{{ k }} 0 {{ vdd | volts }}
{{ fet("leak_" ~ k, "dleak_" ~ k, "0", "0", point.dut) }}
vgate_{{ k }} g_{{ k }} 0 pwl(0 0 {{ step_start }} 0 {{ step_end }} {{ vctrl | volts }})
{{ fet("gate_" ~ k, "0", "g_" ~ k, "0", point.dut) }}
* drain and source stepped together, so that no current crosses the channel
vjunction_{{ k }} j_{{ k }} 0 pwl(0 0 {{ step_start }} 0 {{ step_end }} {{ vdd | volts }})
{{ fet("junction_" ~ k, "j_" ~ k, "0", "j_" ~ k, point.dut) }}
{% endfor %}

.control
op
{% for point in points %}
{% set k = point.index %}
let r_on_{{ k }} = {{ on_vds | volts }} / (-i(von_{{ k }}))
let i_leak_{{ k }} = -i(vleak_{{ k }})
print r_on_{{ k }} i_leak_{{ k }}
{% endfor %}
tran 0.1p {{ stop }} 0 {{ max_step }}
{% for point in points %}
{% set k = point.index %}
meas tran gate_{{ k }} integ i(vgate_{{ k }}) from=0 to={{ stop }}
meas tran junction_{{ k }} integ i(vjunction_{{ k }}) from=0 to={{ stop }}
let q_gate_{{ k }} = abs(gate_{{ k }})
let q_junction_{{ k }} = abs(junction_{{ k }})
print q_gate_{{ k }} q_junction_{{ k }}
{% endfor %}
.endc
.end
