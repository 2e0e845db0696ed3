delay cell load against vctrl: a delay-line stage into its shunt and MOS capacitor, beside the same stage into plain capacitors
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{% for role in ("n", "p", "shunt", "cap") %}
{{ devices.params(role, cell[role]) }}
{% endfor %}

vsupply vdd 0 {{ vdd | volts }}
vcontrol vctrl 0 {{ vctrl[0] }}
vin in 0 pulse(0 {{ vdd | volts }} {{ delay }} {{ input_edge }} {{ input_edge }} {{ width }} {{ period }})
{% for copy in copies %}

* {{ copy.name }}
{% for stage, input, output in (("front", "in", "a_"), ("stage", "a_", "y_"), ("next", "y_", "z_")) %}
{% set source = input if input == "in" else input ~ copy.name %}
{{ devices.fet(stage ~ "_n_" ~ copy.name, output ~ copy.name, source, "0", "0", n_model, "n") }}
{{ devices.fet(stage ~ "_p_" ~ copy.name, output ~ copy.name, source, "vdd", "vdd", p_model, "p") }}
{% endfor %}
{{ devices.fet("front_shunt_" ~ copy.name, "a_" ~ copy.name, "vctrl", "ca_" ~ copy.name, "0", n_model, "shunt") }}
{{ devices.fet("front_cap_" ~ copy.name, "0", "ca_" ~ copy.name, "0", "0", n_model, "cap") }}
{% if copy.ff is none %}
{{ devices.fet("stage_shunt_" ~ copy.name, "y_" ~ copy.name, "vctrl", "cy_" ~ copy.name, "0", n_model, "shunt") }}
{{ devices.fet("stage_cap_" ~ copy.name, "0", "cy_" ~ copy.name, "0", "0", n_model, "cap") }}
{% else %}
cplain_{{ copy.name }} y_{{ copy.name }} 0 {{ copy.ff | um }}f
{% endif %}
{% endfor %}

.control
{% for value in vctrl %}
{% set outer = loop %}
alter vcontrol dc = {{ value }}
{% for edge, first, second in (("rise", 0, vdd), ("fall", vdd, 0)) %}
alter @vin[pulse] = [ {{ first | volts }} {{ second | volts }} {{ delay }} {{ input_edge }} {{ input_edge }} {{ width }} {{ period }} ]
tran 0.5p {{ stop }} 0 {{ max_step }}
{% for copy in copies %}
meas tran in_half when v(a_{{ copy.name }})={{ half | volts }} {{ "fall" if edge == "rise" else "rise" }}=1
meas tran out_half when v(y_{{ copy.name }})={{ half | volts }} {{ edge }}=1
let {{ edge }}_{{ copy.name }}_{{ outer.index0 }} = out_half - in_half
print {{ edge }}_{{ copy.name }}_{{ outer.index0 }}
let {{ edge }}_front_{{ copy.name }}_{{ outer.index0 }} = in_half - {{ input_middle }}
print {{ edge }}_front_{{ copy.name }}_{{ outer.index0 }}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
