t50 spread of {{ samples }} inverters with the kit's mismatch on a fast input edge and {{ samples }} on a slow one, each a sample
{% include "header.sp.j2" %}

vsupply vdd 0 {{ vdd | volts }}
vin a 0 pwl(0 0 {{ begin }} 0 {{ end }} {{ vdd | volts }} {{ back }} {{ vdd | volts }} {{ back_end }} 0)
vslow b 0 pwl(0 0 {{ begin }} 0 {{ slow_end }} {{ vdd | volts }} {{ slow_back }} {{ vdd | volts }} {{ slow_back_end }} 0)
{% for group, input in (("", "a"), ("s", "b")) %}
{% for index in range(samples) %}
Xn{{ group }}{{ index }} y{{ group }}{{ index }} {{ input }} 0 0 {{ n_model }} w={{ n.w | um }} l={{ n.l | um }} nf=1 ad={{ n.ad | um2 }} as={{ n.as | um2 }} pd={{ n.pd | um }} ps={{ n.ps | um }}
Xp{{ group }}{{ index }} y{{ group }}{{ index }} {{ input }} vdd vdd {{ p_model }} w={{ p.w | um }} l={{ p.l | um }} nf=1 ad={{ p.ad | um2 }} as={{ p.as | um2 }} pd={{ p.pd | um }} ps={{ p.ps | um }}
c{{ group }}{{ index }} y{{ group }}{{ index }} 0 {{ load_ff | um }}f
{% endfor %}
{% endfor %}

.control
tran 1p {{ stop }} 0 {{ max_step }}
meas tran in_rise when v(a)={{ half | volts }} rise=1
meas tran in_fall when v(a)={{ half | volts }} fall=1
meas tran slow_rise when v(b)={{ half | volts }} rise=1
meas tran slow_fall when v(b)={{ half | volts }} fall=1
{% for index in range(samples) %}
meas tran out_fall when v(y{{ index }})={{ half | volts }} fall=1
meas tran out_rise when v(y{{ index }})={{ half | volts }} rise=1
let fall_{{ index }} = out_fall - in_rise
let rise_{{ index }} = out_rise - in_fall
print fall_{{ index }} rise_{{ index }}
meas tran out_fall when v(ys{{ index }})={{ half | volts }} fall=1
meas tran out_rise when v(ys{{ index }})={{ half | volts }} rise=1
let slow_fall_{{ index }} = out_fall - slow_rise
let slow_rise_{{ index }} = out_rise - slow_fall
print slow_fall_{{ index }} slow_rise_{{ index }}
{% endfor %}
.endc
.end
