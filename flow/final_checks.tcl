# ============================================================================
# final_checks.tcl        slack, port paths and clock latency by corner
# ============================================================================

set report $::env(REPORTS_DIR)/6_encoder_timing.rpt

proc section {report text} {
    set stream [open $report a]
    puts $stream "\n== $text\n"
    close $stream
}

# Worst slack at each corner
set stream [open $report w]
foreach corner $::env(CORNERS) {
    puts $stream [format "setup_slack_ns %-6s %10.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $stream [format "hold_slack_ns  %-6s %10.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $stream

# Thermometer paths, setup from CLK rising and hold against CLK falling
foreach corner $::env(CORNERS) {
    section $report "thermometer paths, $corner"
    report_checks -from [get_ports {therm[*]}] -path_delay max -corner $corner \
        -format full_clock_expanded -digits 3 >> $report
    report_checks -from [get_ports {therm[*]}] -path_delay min -corner $corner \
        -format full_clock_expanded -digits 3 >> $report
}

# Clock tree latency
foreach corner $::env(CORNERS) {
    section $report "clock latency, $corner"
    report_clock_latency -scene $corner -digits 3 >> $report
}
