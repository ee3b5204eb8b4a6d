# The routed design's worst setup and hold slack at each corner, from the final report's session
# (parasitics extracted, the SDC's derate applied), one line each: CORNER setup|hold SLACK_NS.
# benches/flow.py reads this report.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "# worst slack in ns of the routed design at each corner"
foreach corner $::env(CORNERS) {
    puts $report [format "%s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $report [format "%s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $report
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        >> $::env(REPORTS_DIR)/6_corners_paths.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded \
        >> $::env(REPORTS_DIR)/6_corners_paths.rpt
}
