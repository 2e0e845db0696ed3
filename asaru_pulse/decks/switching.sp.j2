switching resistance of {{ model }}: a stage driven by an identical stage into two loads
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", points[0].dut) }}
{{ devices.params("partner", points[0].partner) }}
{% for copy in loads %}
.param load_{{ copy.name }}={{ copy.ff_per_um }}e-15
.param drive_{{ copy.name }}={{ copy.drive_ff_per_um }}e-15
{% endfor %}

vsupply vdd 0 {{ vdd | volts }}
vin in 0 pwl(0 {{ input_start | volts }} 100p {{ input_start | volts }} 120p {{ input_end | volts }})
{% for copy in loads %}

* {{ copy.name }} load
{{ devices.fet("drive_n_" ~ copy.name, "a_" ~ copy.name, "in", "0", "0", n_model, n_key) }}
{{ devices.fet("drive_p_" ~ copy.name, "a_" ~ copy.name, "in", "vdd", "vdd", p_model, p_key) }}
cdrive_{{ copy.name }} a_{{ copy.name }} 0 {drive_{{ copy.name }}*w_dut}
{{ devices.fet("stage_n_" ~ copy.name, "y_" ~ copy.name, "a_" ~ copy.name, "0", "0", n_model, n_key) }}
{{ devices.fet("stage_p_" ~ copy.name, "y_" ~ copy.name, "a_" ~ copy.name, "vdd", "vdd", p_model, p_key) }}
cload_{{ copy.name }} y_{{ copy.name }} 0 {load_{{ copy.name }}*w_dut}
{% endfor %}

.control
{% for point in points %}
{% if not loop.first %}
{{ devices.alter("dut", point.dut) }}
{{ devices.alter("partner", point.partner) }}
reset
{% endif %}
tran 0.5p {{ stop }} 0 {{ max_step }}
{% for copy in loads %}
meas tran in_{{ copy.name }} when v(a_{{ copy.name }})={{ half | volts }} {{ input_edge }}=1
meas tran out_{{ copy.name }} when v(y_{{ copy.name }})={{ half | volts }} {{ output_edge }}=1
let t50_{{ copy.name }}_{{ point.index }} = out_{{ copy.name }} - in_{{ copy.name }}
print t50_{{ copy.name }}_{{ point.index }}
let drive_{{ copy.name }}_{{ point.index }} = in_{{ copy.name }} - {{ input_middle }}
print drive_{{ copy.name }}_{{ point.index }}
{% endfor %}
{% endfor %}
.endc
.end
