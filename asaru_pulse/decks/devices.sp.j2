{% macro fet(name, drain, gate, source, bulk, model, key) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={w_{{ key }}} l={l_{{ key }}} nf={nf_{{ key }}} ad={ad_{{ key }}} as={as_{{ key }}} pd={pd_{{ key }}} ps={ps_{{ key }}}
{%- endmacro %}

{% macro params(key, geometry) -%}
.param w_{{ key }}={{ geometry.w | um }} l_{{ key }}={{ geometry.l | um }} nf_{{ key }}={{ geometry.nf }}
+ ad_{{ key }}={{ geometry.ad | um2 }} as_{{ key }}={{ geometry.as | um2 }} pd_{{ key }}={{ geometry.pd | um }} ps_{{ key }}={{ geometry.ps | um }}
{%- endmacro %}

{% macro alter(key, geometry) -%}
alterparam w_{{ key }} = {{ geometry.w | um }}
alterparam l_{{ key }} = {{ geometry.l | um }}
alterparam nf_{{ key }} = {{ geometry.nf }}
alterparam ad_{{ key }} = {{ geometry.ad | um2 }}
alterparam as_{{ key }} = {{ geometry.as | um2 }}
alterparam pd_{{ key }} = {{ geometry.pd | um }}
alterparam ps_{{ key }} = {{ geometry.ps | um }}
{%- endmacro %}
