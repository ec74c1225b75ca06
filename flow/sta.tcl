# one corner of the routed block, with only that corner's Liberty loaded
set corner $::env(CTRL_CORNER)
set results $::env(CTRL_RESULTS)

read_liberty $::env(CTRL_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $::env(CTRL_REPORTS)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $::env(CTRL_REPORTS)/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(CTRL_REPORTS)/electrical_$corner.rpt

puts "timing $corner endpoints [llength [sta::endpoints]]"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -multiple_clock -generated_clocks
puts "timing $corner setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing $corner hold [sta::format_time [sta::worst_slack_cmd min] 4]"

if {$corner eq "slow"} {
  check_antennas -report_file $::env(CTRL_REPORTS)/antenna.rpt
}
