# ---------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack at each corner
# ---------------------------------------------------------------------------
# Runs after the flow's final report, on its extracted parasitics; the
# report is read by flow/flow_figures.py.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        puts $report [format "%-6s %-5s %.4f" $corner $check \
                          [sta::worst_slack -corner $corner $min_max]]
    }
}
close $report
