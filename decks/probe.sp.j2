{% extends "cell.sp.j2" %}

{% block wrappers %}
{{ super() -}}
{# the wrapper's instance without offsets, plus the stepped parameter; items probe checks that both carry the
   same current #}
{% for subckt in direct %}

.subckt {{ subckt.name }} d g s b w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0 trise=0 value=0 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
N1 d g s b sg13g2_lv_{{ kind }}_psp w={w} l={l} as={as} ad={ad} ps={ps} pd={pd} nf={ng} mult={m} dta={trise} ngcon=2 delvto=0 factuo=1{% if subckt.parameter %} {{ subckt.parameter }}={value}{% endif %}

.ends
{% endfor %}
{% endblock %}

{% block inputs %}
vgate g 0 0
vdrain drain 0 0
{% endblock %}

{% block outputs %}
{% endblock %}

{% block fixture %}
{% for site in sites %}
vsense_{{ site }} drain d_{{ site }} 0
{% endfor %}
{% for instance in instances %}
x{{ instance.site }} d_{{ instance.site }} g {{ supply }} {{ supply }} {{ instance.subckt }} {{ instance.parameters }}
{% endfor %}
{% endblock %}
