stored levels of the gain cell after a write of each value, in hold and during a read
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vwrite wwl 0 pwl(0 {{ vdd | volts }} {{ wwl_fall }} {{ vdd | volts }} {{ wwl_low_at }} {{ wwl_low | volts }} {{ wwl_rise }} {{ wwl_low | volts }} {{ wwl_high_at }} {{ vdd | volts }})
* each bit line holds its value through the write and turns to the opposite level for the hold
vbit0 wbl0 0 pwl(0 0 {{ turn }} 0 {{ turned }} {{ vdd | volts }})
vbit1 wbl1 0 pwl(0 {{ vdd | volts }} {{ turn }} {{ vdd | volts }} {{ turned }} 0)
vread rwl 0 pwl(0 {{ vdd | volts }} {{ rwl_fall }} {{ vdd | volts }} {{ rwl_low_at }} {{ rwl_low | volts }})
vprecharge rbl 0 {{ vdd | volts }}
{% for copy in copies %}

* {{ copy.name }}
{{ cell.fet("w_" ~ copy.name, "wbl" ~ copy.bit, "wwl", "sn_" ~ copy.name, "vdd", write_model, copy.write) }}
{{ cell.fet("r_" ~ copy.name, "rbl", "sn_" ~ copy.name, "rwl", "0", read_model, copy.read) }}
{% if copy.cap %}
{{ cell.fet("c_" ~ copy.name, "0", "sn_" ~ copy.name, "0", "0", read_model, copy.cap) }}
{% endif %}
.ic v(sn_{{ copy.name }})={{ ((1 - copy.bit) * vdd) | volts }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for copy in copies %}
meas tran stored_{{ copy.index }} find v(sn_{{ copy.name }}) at={{ hold_at }}
meas tran read_{{ copy.index }} find v(sn_{{ copy.name }}) at={{ read_at }}
{% endfor %}
.endc
.end
