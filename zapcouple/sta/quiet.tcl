# ---------------------------------------------------------------------------
# quiet.tcl : quiet path timing of one structure
# ---------------------------------------------------------------------------

read_liberty {{ liberty }}
read_verilog {{ verilog }}
link_design structure
read_spef {{ spef }}
read_sdc {{ sdc }}

{% include "tied.tcl" %}

# victim and aggressor paths, both edges
# The text report keeps 0.001 ps, where the JSON format prints four significant digits.
{% for port, end, edge, report in paths %}
report_checks -{{ edge }}_from [get_ports {{ port }}] -to [get_ports {{ end }}] -unconstrained -path_delay max -fields {slew cap input_pins} -digits {{ digits }} > {{ report }}
{% endfor %}
