* wrapper and kit transistors at fixed bias
.lib cornerMOSlv.lib mos_tt
.option num_threads=1
.temp 25

{{ wrappers }}

{% for instance in instances %}
x{{ instance.name }} d_{{ instance.name }} g_{{ instance.name }} s_{{ instance.name }} b_{{ instance.name }} {{ instance.model }} {{ instance.parameters }}
{% for terminal in "dgsb" %}
v{{ terminal }}_{{ instance.name }} {{ terminal }}_{{ instance.name }} 0 0
{% endfor %}
{% endfor %}

.control
set numdgt=15
{% for line in control %}
{{ line }}
{% endfor %}
.endc
.end
