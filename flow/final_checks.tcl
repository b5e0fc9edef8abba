# ============================================================================
# final_checks.tcl    slack by corner and electrical checks, final design
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

# Slack by corner
foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup_slack_ns %.4f" $corner [worst_slack -max -corner $corner]]
    puts $report [format "%-6s hold_slack_ns  %.4f" $corner [worst_slack -min -corner $corner]]
}

# Electrical and antenna checks
puts $report "max_slew_violations        [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations      [sta::max_fanout_violation_count]"
puts $report "antenna_nets               [check_antennas]"

close $report
