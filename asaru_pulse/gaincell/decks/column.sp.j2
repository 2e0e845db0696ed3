read bit line of one column of {{ rows }} gain cells, read devices only, each stored level a source on its gate
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vread rwl 0 pwl(0 {{ vdd | volts }} {{ rwl_fall }} {{ vdd | volts }} {{ rwl_low_at }} {{ rwl_low | volts }})
vone one 0 {{ one | volts }}
vzero zero 0 {{ zero | volts }}
{% for column in columns %}

* {{ column.name }}: selected cell at {{ column.selected | volts }} V, the other {{ rows - 1 }} holding {{ column.pattern }}s
vsel_{{ column.index }} sn_{{ column.index }} 0 {{ column.selected | volts }}
{{ cell.fet("sel_" ~ column.index, "rbl_" ~ column.index, "sn_" ~ column.index, "rwl", "0", model, read) }}
{% for row in range(rows - 1) %}
{{ cell.fet("u" ~ row ~ "_" ~ column.index, "rbl_" ~ column.index, column.pattern, "vdd", "0", model, read) }}
{% endfor %}
cbl_{{ column.index }} rbl_{{ column.index }} 0 {{ bitline_ff | um }}f
.ic v(rbl_{{ column.index }})={{ vdd | volts }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for column in columns %}
{% if column.kind == "sweep" %}
meas tran rbl_{{ column.index }} find v(rbl_{{ column.index }}) at={{ column.at }}
{% else %}
meas tran crossed_{{ column.index }} when v(rbl_{{ column.index }})={{ column.level | volts }} fall=1
let cross_{{ column.index }} = crossed_{{ column.index }} - {{ rwl_fall }}
print cross_{{ column.index }}
meas tran clamp_{{ column.index }} find v(rbl_{{ column.index }}) at={{ column.at }}
{% endif %}
{% endfor %}
.endc
.end
