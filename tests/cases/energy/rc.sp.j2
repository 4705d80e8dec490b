* rc network energy testbench
.option num_threads=1
.option {{ options }}
.param vdd={{ vdd }} ramp={{ ramp }} slot={{ slot }} load={{ load }}

vdd VDD 0 {vdd}
vss VSS 0 0
vA A 0 {{ pwl }}
cin A 0 {{ input }}
{% if late %}
* a capacitor behind a resistor takes its charge after the input's edge, as a receiver's Miller charge does
rlate A late {{ late_resistance }}
clate late 0 {{ late }}
{% endif %}

* pull-up above half swing of A and pull-down below it, so no current crosses between the rails
bup VDD X i={{ drive }}*max(0, 2*v(A)/vdd-1)*(v(VDD)-v(X))/{{ resistance }}
bdown X VSS i={{ drive }}*max(0, 1-2*v(A)/vdd)*(v(X)-v(VSS))/{{ resistance }}
cup VDD X {{ up }}
cdown X VSS {{ down }}
rhold X VSS {{ hold }}
rleak VDD VSS {{ leak }}
bleak VDD VSS i={{ switched }}*(1-v(A)/vdd)
{% if couple %}
ccouple A X {{ couple }}
{% endif %}
{% if probe %}
vload_X X X_load 0
cload_X X_load 0 {load}
{% else %}
cload_X X 0 {load}
{% endif %}

.control
{% for line in control %}
{{ line }}
{% endfor %}
.endc
.end
