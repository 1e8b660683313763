# ------------------------------------------------------------------------------
# corner_report.tcl    Slack and power of the routed logic, one corner
# ------------------------------------------------------------------------------
# Each corner is judged in a session of its own, with only its Liberty loaded,
# because several corners in one session mix their clock latencies.

set report $::env(REPORT_FILE)
set results $::env(RESULTS_DIR)

proc section { report title } {
  set channel [open $report a]
  puts $channel "\n[string repeat = 74]"
  puts $channel $title
  puts $channel [string repeat - 74]
  close $channel
}

# ------------------------------------------------------------------------------
# Design at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(CORNER_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope logic_reset_tb/dut $::env(ACTIVITY_VCD)

close [open $report w]
section $report "corner"
set channel [open $report a]
puts $channel "$::env(CORNER_NAME) [file tail $::env(CORNER_LIBERTY)]"
close $channel

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

section $report "report_worst_slack -max"
report_worst_slack -max -digits 4 >> $report
section $report "report_worst_slack -min"
report_worst_slack -min -digits 4 >> $report
section $report "report_checks -path_delay max"
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
section $report "report_checks -path_delay min"
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

section $report "report_activity_annotation"
report_activity_annotation >> $report
section $report "report_power"
report_power -digits 6 >> $report
