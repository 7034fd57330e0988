# OpenSTA checks a clock gate's enable only where the gated clock reaches a register, and CKG
# leaves the block, so the flow leaves the output gate's hold unrepaired. A kit flop on CKG
# stands in for the phase generator while hold is repaired once more, and is then removed.
# The timing graph is rebuilt after each edit, since it keeps which pins lead to a register.
set ckg_box [[lindex [[[ord::get_db_block] findBTerm CKG] getBPins] 0] getBBox]
make_instance phase_generator sky130_fd_sc_hd__dfxtp_1
connect_pin CKG phase_generator/CLK
place_inst -name phase_generator -status PLACED -location [list \
  [ord::dbu_to_microns [$ckg_box xMin]] [ord::dbu_to_microns [$ckg_box yMin]]]
sta::network_changed_non_sdc

estimate_parasitics -placement
report_checks -path_delay min -through [get_pins output_gate.clock_and/B]
repair_timing_helper -hold

delete_instance phase_generator
sta::network_changed_non_sdc
detailed_placement
check_placement -verbose
