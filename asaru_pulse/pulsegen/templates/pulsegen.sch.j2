v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% set pitch = 240 -%}
{% set first = 280 -%}
{% set p_row = -640 -%}
{% set n_row = -480 -%}
{% set shunt_row = -320 -%}
{% set cap_row = -160 -%}
{% set title_row = -760 -%}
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
T {pulsegen: {{ stages }} delay stages, {{ buffers }} buffer stages, source-follower driver} 0 {{ title_row - 80 }} 0 0 0.5 0.5 {}
T {rendered by python3 -m asaru_pulse render from {{ source }}} 0 {{ title_row - 40 }} 0 0 0.3 0.3 {}
C {devices/ipin.sym} 80 {{ p_row }} 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 80 {{ p_row + 40 }} 0 0 {name=p2 lab=vctrl}
C {devices/opin.sym} 60 {{ p_row + 80 }} 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 60 {{ p_row + 120 }} 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 {{ p_row + 160 }} 0 0 {name=p5 lab=vss}
{% for k in range(1, stages + 1) -%}
{% set x = first + (k - 1) * pitch -%}
T {delay {{ k }}} {{ x - 40 }} {{ title_row }} 0 0 0.4 0.4 {}
{{ fet(device["mdp" ~ k], x, p_row) }}
{{- fet(device["mdn" ~ k], x, n_row) }}
{{- fet(device["msh" ~ k], x, shunt_row) }}
{{- fet(device["mcap" ~ k], x, cap_row) }}
{%- endfor -%}
{% set x = first + stages * pitch -%}
T {nand} {{ x - 40 }} {{ title_row }} 0 0 0.4 0.4 {}
{{ fet(device.mpa, x, p_row) }}
{{- fet(device.mpb, x + pitch, p_row) }}
{{- fet(device.mna, x, n_row) }}
{{- fet(device.mnb, x, shunt_row) }}
{%- for i in range(1, buffers + 1) -%}
{% set x = first + (stages + 1 + i) * pitch -%}
T {buffer {{ i }}} {{ x - 40 }} {{ title_row }} 0 0 0.4 0.4 {}
{{ fet(device["mbp" ~ i], x, p_row) }}
{{- fet(device["mbn" ~ i], x, n_row) }}
{%- endfor -%}
{% set x = first + (stages + 2 + buffers) * pitch -%}
T {driver} {{ x - 40 }} {{ title_row }} 0 0 0.4 0.4 {}
{{ fet(device.mdrv, x, n_row) -}}
