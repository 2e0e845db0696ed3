{{ title }}
{% include "header.sp.j2" %}
{% macro fet(name, drain, gate, source, bulk, model, geometry) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ geometry.w | um }} l={{ geometry.l | um }} nf={{ geometry.nf }} ad={{ geometry.ad | um2 }} as={{ geometry.as | um2 }} pd={{ geometry.pd | um }} ps={{ geometry.ps | um }}
{%- endmacro %}

vsupply vdd 0 {{ vdd | volts }}
vcontrol vctrl 0 {{ vctrl | volts }}
{% for copy in copies %}

* {{ copy.name }}
vin_{{ copy.name }} {{ "r_" if kind == "line" else "a_" }}{{ copy.name }} 0 pwl(0 {{ start | volts }} {{ copy.begin }} {{ start | volts }} {{ copy.end }} {{ target | volts }})
{% if kind == "line" %}
* front stage, the same as the one measured, into the measured stage's gates and a wiring load
{{ fet("front_n_" ~ copy.name, "a_" ~ copy.name, "r_" ~ copy.name, "0", "0", n_model, copy.n) }}
{{ fet("front_p_" ~ copy.name, "a_" ~ copy.name, "r_" ~ copy.name, "vdd", "vdd", p_model, copy.p) }}
{{ fet("front_shunt_" ~ copy.name, "a_" ~ copy.name, "vctrl", "ca_" ~ copy.name, "0", shunt_model, copy.shunt) }}
{{ fet("front_cap_" ~ copy.name, "0", "ca_" ~ copy.name, "0", "0", n_model, copy.cap) }}
cfront_{{ copy.name }} a_{{ copy.name }} 0 {{ copy.extra_ff | um }}f
{% endif %}
{% if kind == "nand" %}
{% set top = "a_" ~ copy.name if ramp_on == "top" else "h" %}
{% set bottom = "a_" ~ copy.name if ramp_on == "bottom" else "h" %}
{{ fet("top_n_" ~ copy.name, "y_" ~ copy.name, top, "m_" ~ copy.name, "0", n_model, copy.n) }}
{{ fet("bottom_n_" ~ copy.name, "m_" ~ copy.name, bottom, "0", "0", n_model, copy.n) }}
{{ fet("top_p_" ~ copy.name, "y_" ~ copy.name, top, "vdd", "vdd", p_model, copy.p) }}
{{ fet("bottom_p_" ~ copy.name, "y_" ~ copy.name, bottom, "vdd", "vdd", p_model, copy.p) }}
{% else %}
{{ fet("n_" ~ copy.name, "y_" ~ copy.name, "a_" ~ copy.name, "0", "0", n_model, copy.n) }}
{{ fet("p_" ~ copy.name, "y_" ~ copy.name, "a_" ~ copy.name, "vdd", "vdd", p_model, copy.p) }}
{% endif %}
{% if kind in ("delay", "line") %}
{{ fet("shunt_" ~ copy.name, "y_" ~ copy.name, "vctrl", "c_" ~ copy.name, "0", shunt_model, copy.shunt) }}
{{ fet("cap_" ~ copy.name, "0", "c_" ~ copy.name, "0", "0", n_model, copy.cap) }}
{% endif %}
cload_{{ copy.name }} y_{{ copy.name }} 0 {{ copy.load_ff | um }}f
{% endfor %}
{% if kind == "nand" %}
vhigh h 0 {{ vdd | volts }}
{% endif %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for copy in copies %}
{% set k = copy.index %}
meas tran in_{{ k }} when v(a_{{ copy.name }})={{ half | volts }} cross=1
meas tran out_{{ k }} when v(y_{{ copy.name }})={{ half | volts }} {{ edge }}=1
{% if dwell %}
* the level where the output dwells, three times its 80 % to 50 % time after its 50 % point
meas tran near_{{ k }} when v(y_{{ copy.name }})={{ (1.6 * half) | volts }} fall=1
let settle_{{ k }} = out_{{ k }} + 3 * (out_{{ k }} - near_{{ k }})
meas tran settled_{{ k }} find v(y_{{ copy.name }}) at=$&settle_{{ k }}
let dwell_{{ k }} = settled_{{ k }}
let bottom_{{ k }} = settled_{{ k }}
print dwell_{{ k }}
{% else %}
let bottom_{{ k }} = 0
{% endif %}
let level_low_{{ k }} = bottom_{{ k }} + 0.2 * ({{ (2 * half) | volts }} - bottom_{{ k }})
let level_high_{{ k }} = bottom_{{ k }} + 0.8 * ({{ (2 * half) | volts }} - bottom_{{ k }})
meas tran low_{{ k }} when v(y_{{ copy.name }})=$&level_low_{{ k }} {{ edge }}=1
meas tran high_{{ k }} when v(y_{{ copy.name }})=$&level_high_{{ k }} {{ edge }}=1
let t50_{{ k }} = out_{{ k }} - in_{{ k }}
let slew_{{ k }} = abs(high_{{ k }} - low_{{ k }})
print t50_{{ k }} slew_{{ k }}
{% endfor %}
.endc
.end
