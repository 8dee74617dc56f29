# SLACK AT EACH CORNER
# One line for each corner and check, worst over every path group, recovery and removal included.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
puts $out "corner check slack_ns"
foreach corner $::env(CORNERS) {
  foreach side {max min} check {setup hold} {
    set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $paths]} {
      puts $out "$corner $check [sta::format_time [[lindex $paths 0] slack] 4]"
    } else {
      puts $out "$corner $check none"
    }
  }
}
puts $out ""
close $out

# WORST PATHS
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report
}
