# one corner of the routed sequencer, its own extraction and the project's SDC
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because nets that were timed before the SDC
# keep a reduced model that misses the port loads it sets.
read_spef $::env(TIMING_SPEF)

# reports
set report $::env(TIMING_REPORT)
check_setup -verbose > $report.setup
set clean [check_setup]
report_check_types -max_delay -min_delay -recovery -removal -violators > $report.violators
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $report
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical
# The frame gate has no latch, and its nor's slow rise shortens gclk's low
# phase, so each register's clock pulse is held to its Liberty minimum.
report_check_types -min_pulse_width -violators > $report.pulse
set handle [open $report.pulse]
set pulse [regexp -all {VIOLATED} [read $handle]]
close $handle

# figures for the shell, setup and recovery under max, hold and removal under min
puts "constrained [expr {$clean ? 1 : 0}]"
puts "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "slew [sta::max_slew_violation_count]"
puts "capacitance [sta::max_capacitance_violation_count]"
puts "fanout [sta::max_fanout_violation_count]"
puts "pulse $pulse"
puts "antenna [check_antennas]"
puts "routed [design_is_routed]"
