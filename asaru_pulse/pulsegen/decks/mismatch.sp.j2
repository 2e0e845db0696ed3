t50 spread of {{ samples }} inverters with the kit's mismatch, each a sample
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vin a 0 pwl(0 0 {{ begin }} 0 {{ end }} {{ vdd | volts }} {{ back }} {{ vdd | volts }} {{ back_end }} 0)
{% for index in range(samples) %}
Xn{{ index }} y{{ index }} a 0 0 {{ n_model }} w={{ n.w | um }} l={{ n.l | um }} nf=1 ad={{ n.ad | um2 }} as={{ n.as | um2 }} pd={{ n.pd | um }} ps={{ n.ps | um }}
Xp{{ index }} y{{ index }} a vdd vdd {{ p_model }} w={{ p.w | um }} l={{ p.l | um }} nf=1 ad={{ p.ad | um2 }} as={{ p.as | um2 }} pd={{ p.pd | um }} ps={{ p.ps | um }}
c{{ index }} y{{ index }} 0 {{ load_ff | um }}f
{% endfor %}

.control
tran 1p {{ stop }} 0 {{ max_step }}
meas tran in_rise when v(a)={{ half | volts }} rise=1
meas tran in_fall when v(a)={{ half | volts }} fall=1
{% for index in range(samples) %}
meas tran out_fall when v(y{{ index }})={{ half | volts }} fall=1
meas tran out_rise when v(y{{ index }})={{ half | volts }} rise=1
let fall_{{ index }} = out_fall - in_rise
let rise_{{ index }} = out_rise - in_fall
print fall_{{ index }} rise_{{ index }}
{% endfor %}
.endc
.end
