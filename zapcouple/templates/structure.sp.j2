* zapcouple structure {{ case.name }}
{{ model_lines }}
{{ option_line }}
.include {{ netlist }}

* supplies and sources
vdd vdd 0 {{ vdd }}
vss vss 0 0
vvin vin 0 {{ victim_source }}
vain ain 0 {{ aggressor_source }}

* cells
{% for name, cell, nodes in instances %}
{{ name }} {{ nodes|join(" ") }} {{ cell }}
{% endfor %}
cvout vout 0 {{ receiver_load_ff }}f
caout aout 0 {{ sink_load_ff }}f

* victim and aggressor wires
{% for k in range(network.segments) %}
rv{{ k }} victim_{{ k }} victim_{{ k + 1 }} {{ "%.6g"|format(network.resistance) }}
ra{{ k }} aggr_{{ k }} aggr_{{ k + 1 }} {{ "%.6g"|format(network.resistance) }}
{% endfor %}
{% for k in range(network.segments + 1) %}
cv{{ k }} victim_{{ k }} 0 {{ "%.6g"|format(network.victim_ground[k]) }}f
ca{{ k }} aggr_{{ k }} 0 {{ "%.6g"|format(network.aggressor_ground[k]) }}f
{% if network.coupling[k] > 0 %}
cc{{ k }} victim_{{ k }} aggr_{{ k }} {{ "%.6g"|format(network.coupling[k]) }}f
{% endif %}
{% endfor %}

.control
set num_threads=1
tran {{ step_ps }}p {{ "%.6g"|format(stop_ps) }}p
{% for measure in measures %}
meas tran {{ measure }}
{% endfor %}
.endc
.end
