{% extends "cell.sp.j2" %}
{% block wrappers %}
.include sg13g2_stdcell.spice
{% endblock %}
