* {{ cell }} {{ corner }} {{ purpose }}
.lib cornerMOSlv.lib {{ section }}
.option num_threads=1
{% if options %}
.option {{ options }}
{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }} ramp={{ ramp }} slot={{ slot }} load={{ load }}

{% block wrappers %}
.subckt items_lv_nmos d g s b w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0 dvt=0 dmu=0 dl=0 dw=0 trise=0 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
N1 d g s b sg13g2_lv_nmos_psp w={w+dw} l={l+dl} as={as} ad={ad} ps={ps} pd={pd} nf={ng} mult={m} dta={trise} ngcon=2 delvto={dvt} factuo={1+dmu}
.ends

.subckt items_lv_pmos d g s b w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0 dvt=0 dmu=0 dl=0 dw=0 trise=0 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
N1 d g s b sg13g2_lv_pmos_psp w={w+dw} l={l+dl} as={as} ad={ad} ps={ps} pd={pd} nf={ng} mult={m} dta={trise} ngcon=2 delvto={dvt} factuo={1+dmu}
.ends
{% endblock %}

{{ netlist }}

vdd VDD 0 {vdd}
vss VSS 0 0
{% block inputs %}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 {{ source.value }}
{% endfor %}
{% endblock %}
{% block outputs %}
{% for output in outputs %}
{% if purpose == "function" %}
rpull_{{ output }} {{ output }} mid 1meg
{% elif purpose != "leakage" %}
vload_{{ output }} {{ output }} {{ output }}_load 0
cload_{{ output }} {{ output }}_load 0 {load}
{% endif %}
{% endfor %}
{% if purpose == "function" %}
vmid mid 0 {vdd/2}
{% endif %}
{% endblock %}
{% block fixture %}
{% endblock %}

xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for line in control %}
{{ line }}
{% endfor %}
.endc
.end
