read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_NETLIST)
link_design wake_seq
report_power -digits 6

set cells [get_cells *]
set area 0.0
foreach cell $cells {
  set area [expr { $area + [get_property [get_lib_cells -of_objects $cell] area] }]
}
puts [format "cells = %d" [llength $cells]]
puts [format "area_um2 = %.1f" $area]
puts [format "leakage_nw = %.3f" [expr { [lindex [sta::design_power [sta::cmd_scene]] 2] * 1e9 }]]
