# ---------------------------------------------------------------------------
# slews.tcl : receiver pin slews at the crosstalk alignments
# ---------------------------------------------------------------------------

{% for kind, slew in slews %}
set_assigned_transition -{{ edge }} -{{ kind }} {{ slew }} [get_pins {{ pin }}]
{% endfor %}
