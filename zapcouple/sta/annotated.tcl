# ---------------------------------------------------------------------------
# annotated.tcl : victim path timing with SDF wire delay and pin slews
# ---------------------------------------------------------------------------

read_liberty {{ liberty }}
read_verilog {{ verilog }}
link_design structure
read_spef {{ spef }}
read_sdc {{ sdc }}

{% include "tied.tcl" %}
{% if sdf %}
read_sdf {{ sdf }}
{% endif %}
{% if slews %}
source {{ slews }}
{% endif %}

# min and max victim paths
# The JSON format prints four significant digits whatever -digits says, so the
# text report is used to keep 0.001 ps.
{% for edge, report in paths %}
report_checks -{{ edge }}_from [get_ports vin] -to [get_ports vout] -unconstrained -path_delay min_max -fields {slew cap input_pins} -digits {{ digits }} > {{ report }}
{% endfor %}
