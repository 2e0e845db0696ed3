* pulsegen: rendered by python3 -m asaru_pulse render from {{ source }}
* {{ stages }} delay stages, {{ buffers }} buffer stages, source-follower driver

.subckt pulsegen in vctrl out vdd vss
{% for m in devices -%}
X{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ m.w | um }} l={{ m.l | um }} nf={{ m.nf }} ad={{ m.ad | um2 }} as={{ m.as | um2 }} pd={{ m.pd | um }} ps={{ m.ps | um }}
{% endfor -%}
.ends pulsegen
