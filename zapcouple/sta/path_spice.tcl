# ---------------------------------------------------------------------------
# path_spice.tcl : quiet victim path written as a SPICE deck
# ---------------------------------------------------------------------------

read_liberty {{ liberty }}
read_verilog structure.v
link_design structure
read_spef structure.spef
read_sdc structure.sdc

{% include "tied.tcl" %}

write_path_spice -path_args {-{{ edge }}_from vin -to vout -unconstrained} -spice_file {{ spice }} -lib_subckt_file cells.sp -model_file models.inc -power VDD -ground VSS -simulator ngspice
