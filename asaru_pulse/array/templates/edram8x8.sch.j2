v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% macro fet(m, x, y) -%}
{% set kind = m.model | replace("sky130_fd_pr__", "") -%}
{% set top, bottom = (m.s, m.d) if kind.startswith("p") else (m.d, m.s) -%}
C {sky130_fd_pr/{{ kind }}.sym} {{ x }} {{ y }} 0 0 {name={{ m.name }}
W={{ m.w | um }}
L={{ m.l | um }}
nf={{ m.nf }}
ad={{ m.ad | um2 }}
as={{ m.as | um2 }}
pd={{ m.pd | um }}
ps={{ m.ps | um }}
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model={{ kind }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l_{{ m.name }}_g sig_type=std_logic lab={{ m.g }}}
N {{ x + 20 }} {{ y - 30 }} {{ x + 20 }} {{ y - 50 }} {lab={{ top }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y - 50 }} 0 1 {name=l_{{ m.name }}_top sig_type=std_logic lab={{ top }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 20 }} {{ y + 50 }} {lab={{ bottom }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y + 50 }} 0 1 {name=l_{{ m.name }}_bottom sig_type=std_logic lab={{ bottom }}}
N {{ x + 20 }} {{ y }} {{ x + 120 }} {{ y }} {lab={{ m.b }}}
C {devices/lab_pin.sym} {{ x + 120 }} {{ y }} 0 1 {name=l_{{ m.name }}_b sig_type=std_logic lab={{ m.b }}}
{% endmacro -%}
T {edram8x8: 8x8 gain-cell array, precharge and sense inverter on each read bit line} 0 -360 0 0 0.5 0.5 {}
T {rendered by python3 -m asaru_pulse array from {{ source }}} 0 -320 0 0 0.3 0.3 {}
{% for port in inputs -%}
C {devices/ipin.sym} 80 {{ -240 + loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{% endfor -%}
{% for port in outputs -%}
C {devices/opin.sym} 260 {{ -240 + loop.index0 * 40 }} 0 0 {name=p{{ inputs | length + loop.index }} lab={{ port }}}
{% endfor -%}
C {devices/iopin.sym} 420 -240 0 0 {name=p{{ inputs | length + outputs | length + 1 }} lab=vdd}
C {devices/iopin.sym} 420 -200 0 0 {name=p{{ inputs | length + outputs | length + 2 }} lab=vss}
{% for x in cells -%}
{% set cx = 800 + (loop.index0 % columns) * 300 -%}
{% set cy = 200 + (loop.index0 // columns) * 300 -%}
C {gaincell.sym} {{ cx }} {{ cy }} 0 0 {name={{ x.name }}}
{% for net in x.nets -%}
C {devices/lab_pin.sym} {{ cx - 60 }} {{ cy + loop.index0 * 20 - 60 }} 0 0 {name=l_{{ x.name }}_{{ loop.index0 }} sig_type=std_logic lab={{ net }}}
{% endfor -%}
{% endfor -%}
{% for m in devices -%}
{{ fet(m, 800 + (loop.index0 // 3) * 300, 200 + rows * 300 + (loop.index0 % 3) * 200) }}
{%- endfor -%}
