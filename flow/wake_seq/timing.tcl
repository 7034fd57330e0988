read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_NETLIST)
link_design wake_seq

# OpenSTA checks a clock gate's enable only where the gated clock reaches a register, and CKG
# leaves the block. A kit flop on CKG stands in for the phase generator, so that the output
# gate is checked like the other two.
make_instance phase_generator sky130_fd_sc_hd__dfxtp_1
connect_pin CKG phase_generator/CLK

read_sdc $::env(SEQ_SDC)
if { [info exists ::env(SEQ_SPEF)] } {
  read_spef $::env(SEQ_SPEF)
}
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -through [get_pins output_gate.clock_and/B]

# FIGURES
proc worst_slack_ns { delay } {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no $delay path was timed"
  }
  return [sta::time_sta_ui [[lindex $ends 0] slack]]
}

# Every clock gate must carry both gating checks.
foreach gate {sync_gate core_gate output_gate} {
  foreach delay {min max} {
    set ends [find_timing_paths -path_delay $delay -to [get_pins $gate.clock_and/B] -group_path_count 10]
    set gating {}
    foreach end $ends {
      if { [$end is_gated_clock] } {
        lappend gating [sta::time_sta_ui [$end slack]]
      }
    }
    if { [llength $gating] == 0 } {
      error "$gate.clock_and has no gating check ($delay)"
    }
    puts [format "gating_%s_%s_ns = %.3f" [expr { $delay eq "min" ? "hold" : "setup" }] $gate \
      [tcl::mathfunc::min {*}$gating]]
  }
}

puts [format "setup_slack_ns = %.3f" [worst_slack_ns max]]
puts [format "hold_slack_ns = %.3f" [worst_slack_ns min]]
