{% extends cell_template %}
{% block wrappers %}
.include sg13g2_stdcell.spice
{% endblock %}
