# Routed timing at one corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract the corner's parasitics
# extract_parasitics alone leaves the timer unannotated, so the SPEF is
# written and read back as the stock flow does.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# List constraint problems
with_output_to_variable setup_report { check_setup -verbose }
foreach line [split $setup_report "\n"] {
  if { [string trim $line] ne "" } {
    puts "check_setup: $line"
  }
}

# Find loaded nets without parasitics
# A driver whose net reaches no other pin (an unused adder sum, a clock tree
# dummy load) has no wire to extract and is left out.
with_output_to_variable annotation_report { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation_report "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set others [expr { [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1 }]
  if { $others > 0 } {
    puts "unannotated: $name"
    incr unannotated
  }
}
puts "unannotated_nets = $unannotated"

# Report the worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Print the worst slacks
puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
