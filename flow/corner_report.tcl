# worst slack at each corner on the extracted routing, in the Liberty's time unit, and the instance count
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts $report "instances [llength [[ord::get_db_block] getInsts]]"
foreach corner $::env(CORNERS) {
    puts $report "$corner setup [format %.2f [sta::worst_slack -max -corner $corner]]"
    puts $report "$corner hold [format %.2f [sta::worst_slack -min -corner $corner]]"
}
close $report

report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 1 > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 1 > $::env(REPORTS_DIR)/6_hold_fast.rpt
