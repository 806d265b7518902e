* zapcouple characterisation: {{ arc.cell }} {{ arc.pin }} to {{ arc.output }}{% if arc.side %} ({{ arc.when }}){% endif %}, slew rows {{ rows }}
{{ model_lines }}
{{ option_line }}
.include {{ netlist }}

* supplies and side inputs
vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for pin, level in arc.side -%}
vside_{{ pin|lower }} side_{{ pin|lower }} 0 {{ level * vdd }}
{% endfor %}
* straight ramps, full swing in slew / {{ ramp_share }}, with a breakpoint at every {{ ramp_segments }}th of each;
* each edge runs from the operating point with the input at its level before the edge
vin in 0 pwl({{ points[0].runs[0].source }})

xdut {{ dut_nodes }} {{ arc.cell }}
cload out 0 {{ points[0].load_f }}

.control
set num_threads=1
{% for point in points %}
alter cload = {{ point.load_f }}
{% for run in point.runs %}
alter @vin[pwl] = [ {{ run.source }} ]
tran {{ point.step }} {{ run.stop }}
{% for measure in run.measures -%}
meas tran {{ measure }}
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
