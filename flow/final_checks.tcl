# ============================================================================
# final_checks.tcl        slack, port paths and clock latency by corner
# ============================================================================

set report $::env(REPORTS_DIR)/6_encoder_timing.rpt

proc section {report text} {
    set stream [open $report a]
    puts $stream "\n== $text\n"
    close $stream
}

# Asynchronous controls of every register
set async_pins [get_pins -hierarchical -filter "name == RESET_B || name == SET_B"]

# Worst recovery or removal slack at a corner. A corner without such a
# check writes none, which the figure script refuses.
proc async_slack {pins delay corner} {
    set ends [find_timing_paths -to $pins -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        return none
    }
    return [format %.4f [sta::time_sta_ui [[lindex $ends 0] slack]]]
}

# Worst slack at each corner
# The setup and hold figures include recovery and removal, which OpenSTA
# checks by default.
set stream [open $report w]
foreach corner $::env(CORNERS) {
    puts $stream [format "setup_slack_ns    %-6s %10.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $stream [format "hold_slack_ns     %-6s %10.4f" $corner [sta::worst_slack -min -corner $corner]]
    puts $stream [format "recovery_slack_ns %-6s %10s" $corner [async_slack $async_pins max $corner]]
    puts $stream [format "removal_slack_ns  %-6s %10s" $corner [async_slack $async_pins min $corner]]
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

# Reset and power-down release, recovery and removal
foreach corner $::env(CORNERS) {
    section $report "reset release paths, $corner"
    report_checks -to $async_pins -path_delay max -corner $corner \
        -format full_clock_expanded -digits 3 >> $report
    report_checks -to $async_pins -path_delay min -corner $corner \
        -format full_clock_expanded -digits 3 >> $report
}

# Clock tree latency
foreach corner $::env(CORNERS) {
    section $report "clock latency, $corner"
    report_clock_latency -scene $corner -digits 3 >> $report
}
