# tied side inputs
# OpenSTA 3.1.0 skips a timing group whose when is false under the constants in its arrival
# search, but its delay calculator still merges that group's slew into the output pin. The
# edges that the constants disable are therefore disabled outright, and no other.
# get_timing_edges gives one list for each cell.
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells *]]] {
  if {[$edge is_disabled_constant]} {
    set_disable_timing $edge
  }
}
