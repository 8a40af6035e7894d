# ---------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack of each corner
# ---------------------------------------------------------------------------

# The flow's own reports give the worst path over all corners only.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [worst_slack $min_max -corner $corner]
        puts $report [format "%-6s %-6s %10.4f" $corner $check $slack]
    }
}
close $report
