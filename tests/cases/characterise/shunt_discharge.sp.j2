{{ model }} discharging a capacitor: through the channel with the gate at vctrl, and with the gate low
{% import "devices.sp.j2" as devices %}
{% include "header.sp.j2" %}
{{ devices.params("dut", item) }}

vcontrol g 0 {{ vctrl | volts }}
con d_on 0 {{ on_cap }} ic={{ on_level | volts }}
{{ devices.fet("on", "d_on", "g", "0", "0", model, "dut") }}
coff d_off 0 {{ off_cap }} ic={{ vdd | volts }}
{{ devices.fet("off", "d_off", "0", "0", "0", model, "dut") }}

.control
tran 0.1p {{ stop }} 0 {{ max_step }} uic
meas tran tau when v(d_on)={{ (on_level / 2.718281828) | volts }} fall=1
* from a little after the start, since the device's own capacitance shares the capacitor's charge at once
meas tran off_early find v(d_off) at={{ off_start }}
meas tran off_late find v(d_off) at={{ off_time }}
let r_on = tau / {{ on_cap }}
let i_leak = (off_early - off_late) * {{ off_cap }} / ({{ off_time }} - {{ off_start }})
print r_on i_leak
.endc
.end
