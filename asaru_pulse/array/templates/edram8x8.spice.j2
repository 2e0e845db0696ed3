* edram8x8: rendered by python3 -m asaru_pulse array from {{ source }}
* 8x8 gain-cell array with a precharge pfet and a sense inverter on each read bit line

{{ cell }}
.subckt edram8x8 {{ ports | join(" ") }}
{% for x in cells -%}
{{ x.name }} {{ x.nets | join(" ") }} gaincell
{% endfor -%}
{% for m in devices -%}
X{{ m.name }} {{ m.d }} {{ m.g }} {{ m.s }} {{ m.b }} {{ m.model }} w={{ m.w | um }} l={{ m.l | um }} nf={{ m.nf }} ad={{ m.ad | um2 }} as={{ m.as | um2 }} pd={{ m.pd | um }} ps={{ m.ps | um }}
{% endfor -%}
.ends edram8x8
