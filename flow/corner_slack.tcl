# A corner with no timed path reads "none", so that the flow script cannot take it for a pass.
proc slack_text { corner min_max } {
    set slack [sta::worst_slack -$min_max -corner $corner]
    if { abs($slack) > 1e3 } {
        return none
    }
    return [format %.4f $slack]
}

set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $corner_report "$corner setup_slack_ns [slack_text $corner max]"
    puts $corner_report "$corner hold_slack_ns [slack_text $corner min]"
}
close $corner_report
