storage node of a gain cell at hold bias charged by a constant current, against the tables' capacitance
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
icharge 0 sn {{ current }}
{{ cell.fet("w", "vdd", "vdd", "sn", "vdd", write_model, write) }}
{{ cell.fet("r", "vdd", "sn", "vdd", "0", read_model, read) }}
{% if cap %}
{{ cell.fet("c", "0", "sn", "0", "0", read_model, cap) }}
{% endif %}
.ic v(sn)={{ start | volts }}

.control
tran 10p {{ stop }} 0 {{ max_step }}
meas tran t_start when v(sn)={{ low | volts }} rise=1
meas tran t_end when v(sn)={{ high | volts }} rise=1
let charge_time = t_end - t_start
print charge_time
.endc
.end
