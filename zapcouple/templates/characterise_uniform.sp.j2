* zapcouple characterisation: {{ arc.cell }} {{ arc.pin }} to {{ arc.output }}{% if arc.side %} ({{ arc.when }}){% endif %}, slew row {{ row }}
{{ model_lines }}
{{ option_line }}
.include {{ netlist }}

.param slew={{ points[0].slew_s }} cl={{ points[0].load_f }} t1={{ points[0].t1 }} t2={{ points[0].t2 }}

* supplies and side inputs
vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for pin, level in arc.side -%}
vside_{{ pin|lower }} side_{{ pin|lower }} 0 {{ level * vdd }}
{% endfor %}
* straight ramp, full swing in slew / {{ ramp_share }}
vin in 0 pwl(0 0 't1' 0 't1+slew/{{ ramp_share }}' {{ vdd }} 't2' {{ vdd }} 't2+slew/{{ ramp_share }}' 0)

xdut {{ dut_nodes }} {{ arc.cell }}
cload out 0 'cl'

.control
set num_threads=1
{% for point in points %}
alterparam slew={{ point.slew_s }}
alterparam cl={{ point.load_f }}
alterparam t1={{ point.t1 }}
alterparam t2={{ point.t2 }}
reset
tran {{ point.step }} {{ point.stop }}
{% for measure in point.measures -%}
meas tran {{ measure }}
{% endfor %}
{% endfor %}
.endc
.end
