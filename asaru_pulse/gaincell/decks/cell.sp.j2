{% macro fet(name, drain, gate, source, bulk, model, geometry) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ geometry.w | um }} l={{ geometry.l | um }} nf={{ geometry.nf }} ad={{ geometry.ad | um2 }} as={{ geometry.as | um2 }} pd={{ geometry.pd | um }} ps={{ geometry.ps | um }}
{%- endmacro %}
