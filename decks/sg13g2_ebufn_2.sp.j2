{% extends "cell.sp.j2" %}
{% block fixture %}
* a released Z floats, so it is held by an ideal source through a switch and judged by the charge in that source
{% for output, (level, switch) in holders.items() %}
vhold_{{ output }} {{ output }}_hold 0 {{ level }}
vswitch_{{ output }} {{ output }}_switch 0 {{ switch }}
shold_{{ output }} {{ output }} {{ output }}_hold {{ output }}_switch 0 items_hold
{% endfor %}
.model items_hold sw vt=0.5 vh=0.25 ron=1 roff=1e12
{% endblock %}
