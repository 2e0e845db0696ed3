v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 {{ ports | length * 20 - 60 }} {}
L 4 40 {{ ports | length * 20 - 60 }} -40 {{ ports | length * 20 - 60 }} {}
L 4 -40 {{ ports | length * 20 - 60 }} -40 -80 {}
{% for port in ports -%}
{% set y = loop.index0 * 20 - 60 -%}
L 7 -60 {{ y }} -40 {{ y }} {}
B 5 -62.5 {{ y - 2.5 }} -57.5 {{ y + 2.5 }} {name={{ port }} dir={{ directions[port] }}}
T {{ "{" }}{{ port }}{{ "}" }} -35 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endfor -%}
T {@symname} -35 -100 0 0 0.3 0.3 {}
T {@name} -35 -120 0 0 0.2 0.2 {}
