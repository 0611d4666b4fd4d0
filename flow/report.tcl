# Slack, antennas and constraint checks of the routed encoder

set figures_file $::env(REPORTS_DIR)/encoder_figures.txt
set paths_file $::env(REPORTS_DIR)/encoder_paths.rpt
set setup_check_file $::env(REPORTS_DIR)/encoder_check_setup.rpt
set ports_file $::env(REPORTS_DIR)/encoder_unconstrained_ports.rpt
set annotation_file $::env(REPORTS_DIR)/encoder_annotation.rpt
file delete -force $figures_file $paths_file $setup_check_file $ports_file $annotation_file

# libraries by corner
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# routed design, the project's SDC and the flow's extraction
# The 5 % derate is in the SDC, so every slack below carries it.
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(DESIGN_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set figures [open $figures_file w]

# for the reader, nets that the extraction missed
# The tree's dummy loads drive nothing and are listed too.
report_parasitic_annotation -report_unannotated > $annotation_file

# every endpoint constrained
set clean [check_setup -verbose > $setup_check_file]
puts $figures "check_setup_clean = $clean"

# every port timed both ways
# check_setup passes a port that has only one of its two delays, so each port
# needs a timed path at min and at max.
set ports [open $ports_file w]
set unconstrained 0
foreach {direction port_list} [list -from [all_inputs -no_clocks] -to [all_outputs]] {
  foreach port $port_list {
    foreach min_max {min max} {
      set timed 0
      foreach end [find_timing_paths $direction $port -path_delay $min_max -unconstrained] {
        if {![$end is_unconstrained]} {
          set timed 1
        }
      }
      if {!$timed} {
        puts $ports "[get_full_name $port] $min_max"
        incr unconstrained
      }
    }
  }
}
close $ports
puts $figures "unconstrained_ports = $unconstrained"

foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $figures "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
  report_checks -corner $corner -path_delay max -fields {slew cap fanout} >> $paths_file
  report_checks -corner $corner -path_delay min -fields {slew cap fanout} >> $paths_file
}

puts $figures "antenna_nets = [check_antennas]"
close $figures
