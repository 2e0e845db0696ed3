retention of a stored zero in a sized gain cell, the write bit line at vdd through the hold
{% import "cell.sp.j2" as cell %}
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vwrite wwl 0 pwl(0 {{ vdd | volts }} 1n {{ vdd | volts }} 1.2n {{ wwl_low | volts }} {{ rise }} {{ wwl_low | volts }} {{ risen }} {{ vdd | volts }})
vbit wbl 0 pwl(0 0 {{ turn }} 0 {{ turned }} {{ vdd | volts }})
vread rwl 0 {{ vdd | volts }}
vprecharge rbl 0 {{ vdd | volts }}
{{ cell.fet("w", "wbl", "wwl", "sn", "vdd", write_model, sizing.write) }}
{{ cell.fet("r", "rbl", "sn", "rwl", "0", read_model, sizing.read) }}
{% if sizing.cap %}
{{ cell.fet("c", "0", "sn", "0", "0", read_model, sizing.cap) }}
{% endif %}
.ic v(sn)={{ vdd | volts }}
* the node as seen after the write has ended, for the stop condition
bheld held 0 v = time > {{ risen }} ? v(sn) : 0

.control
stop when v(held) > {{ trip | volts }}
tran 1n {{ stop }} 0 {{ max_step }}
meas tran stored find v(sn) at={{ hold_at }}
meas tran reached when v(sn)={{ trip | volts }} rise=1
let retention_s = reached - {{ risen }}
print retention_s
.endc
.end
