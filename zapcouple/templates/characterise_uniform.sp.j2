* zapcouple characterisation: {{ arc.cell }} {{ arc.pin }} to {{ arc.output }}{% if arc.side %} ({{ arc.when }}){% endif %}, slew row {{ row }}
{{ model_lines }}
{{ option_line }}
.include {{ netlist }}

.param slew={{ points[0].slew_s }} cl={{ points[0].load_f }} t1={{ points[0].start }} low=0 high={{ vdd }}

* supplies and side inputs
vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for pin, level in arc.side -%}
vside_{{ pin|lower }} side_{{ pin|lower }} 0 {{ level * vdd }}
{% endfor %}
* straight ramp, full swing in slew / {{ ramp_share }}, from the operating point at its level before the edge
vin in 0 pwl(0 'low' 't1' 'low' 't1+slew/{{ ramp_share }}' 'high')

xdut {{ dut_nodes }} {{ arc.cell }}
cload out 0 'cl'

.control
set num_threads=1
{% for point in points %}
{% for run in point.runs %}
alterparam slew={{ point.slew_s }}
alterparam cl={{ point.load_f }}
alterparam t1={{ point.start }}
alterparam low={{ 0 if loop.first else vdd }}
alterparam high={{ vdd if loop.first else 0 }}
reset
tran {{ point.step }} {{ run.stop }}
{% for measure in run.measures -%}
meas tran {{ measure }}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
