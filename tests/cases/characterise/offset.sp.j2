t50 of an inverter with a small offset in series with each gate in turn, for the threshold sensitivity
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
{% set ramp = ramp | default(50e-12) %}
vin a 0 pwl(0 0 100p 0 {{ "%gp" % ((100e-12 + ramp) * 1e12) }} {{ vdd | volts }} 2100p {{ vdd | volts }} {{ "%gp" % ((2100e-12 + ramp) * 1e12) }} 0)
{% for name, n_offset, p_offset in (("0", 0, 0), ("n", offset, 0), ("p", 0, offset)) %}
* {{ name }}: threshold raised by the offset on one device, as a weaker gate drive
vgn{{ name }} gn{{ name }} a {{ -n_offset }}
vgp{{ name }} gp{{ name }} a {{ p_offset }}
Xn{{ name }} y{{ name }} gn{{ name }} 0 0 {{ n_model }} w={{ n.w | um }} l={{ n.l | um }} nf=1 ad={{ n.ad | um2 }} as={{ n.as | um2 }} pd={{ n.pd | um }} ps={{ n.ps | um }}
Xp{{ name }} y{{ name }} gp{{ name }} vdd vdd {{ p_model }} w={{ p.w | um }} l={{ p.l | um }} nf=1 ad={{ p.ad | um2 }} as={{ p.as | um2 }} pd={{ p.pd | um }} ps={{ p.ps | um }}
c{{ name }} y{{ name }} 0 {{ load_ff | um }}f
{% endfor %}

.control
tran 1p 4n 0 2p
meas tran in_rise when v(a)={{ half | volts }} rise=1
meas tran in_fall when v(a)={{ half | volts }} fall=1
{% for name in ("0", "n", "p") %}
meas tran out_fall when v(y{{ name }})={{ half | volts }} fall=1
meas tran out_rise when v(y{{ name }})={{ half | volts }} rise=1
let fall_{{ name }} = out_fall - in_rise
let rise_{{ name }} = out_rise - in_fall
print fall_{{ name }} rise_{{ name }}
{% endfor %}
.endc
.end
