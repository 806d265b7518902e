* zapcouple structure {{ title }}
{{ model_lines }}
{{ option_line }}
.include {{ netlist }}

* values of case {{ first_index }}
{% for group in parameters %}
.param {{ group|join(" ") }}
{% endfor %}

* supplies and sources
vdd vdd 0 {{ vdd }}
vss vss 0 0
vvin vin 0 pwl(0 {vfrom} {tstart} {vfrom} {tend} {vto})
vain ain 0 pwl(0 {afrom} {astart} {afrom} {aend} {ato})

* cells
{% for name, cell, nodes in instances %}
{{ name }} {{ nodes|join(" ") }} {{ cell }}
{% endfor %}
cvout vout 0 {{ receiver_load_ff }}f
caout aout 0 {{ sink_load_ff }}f

* victim and aggressor wires
{% for k in range(segments) %}
rv{{ k }} victim_{{ k }} victim_{{ k + 1 }} {rseg}
ra{{ k }} aggr_{{ k }} aggr_{{ k + 1 }} {rseg}
{% endfor %}
{% for k in range(segments + 1) %}
cv{{ k }} victim_{{ k }} 0 {cv{{ k }}}
ca{{ k }} aggr_{{ k }} 0 {ca{{ k }}}
cc{{ k }} victim_{{ k }} aggr_{{ k }} {cc{{ k }}}
{% endfor %}

.control
set num_threads=1
{% for block in blocks %}

* case {{ block.index }}: {{ block.name }}
{% if not loop.first %}
{% for name, value in block.parameters.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% endif %}
tran {{ block.step }} {{ block.stop }}
{% for measure in block.measures %}
meas tran {{ measure }}
{% endfor %}
{% endfor %}
.endc
.end
