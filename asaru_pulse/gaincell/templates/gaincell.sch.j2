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
T {gaincell: 2T gain cell, storage node sn} 0 -360 0 0 0.5 0.5 {}
T {rendered by python3 -m asaru_pulse render from {{ source }}} 0 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} 80 -240 0 0 {name=p1 lab=wwl}
C {devices/ipin.sym} 80 -200 0 0 {name=p2 lab=wbl}
C {devices/ipin.sym} 80 -160 0 0 {name=p3 lab=rwl}
C {devices/opin.sym} 60 -120 0 0 {name=p4 lab=rbl}
C {devices/iopin.sym} 60 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -40 0 0 {name=p6 lab=vss}
{% for m in devices -%}
{{ fet(m, 280 + loop.index0 * 240, -160) }}
{%- endfor -%}
