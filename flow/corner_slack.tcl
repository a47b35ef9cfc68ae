# Worst setup slack at the slow Liberty and worst hold slack at the fast one, on the parasitics that the
# final report has just extracted. Slack is written in ns, whatever the Liberty's time unit.

proc worst_path { scene delay } {
  set worst {}
  foreach path [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1 -sort_by_slack] {
    if { $worst eq {} || [get_property $path slack] < [get_property $worst slack] } {
      set worst $path
    }
  }
  return $worst
}

set to_ns [expr { [sta::unit_scale time] / 1e-9 }]
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
puts $report "# worst slack of each check at its own corner, ns"
foreach {check scene delay} {setup slow max hold fast min setup_fast fast max hold_slow slow min} {
  set path [worst_path $scene $delay]
  if { $path eq {} } {
    puts $report "$check $scene none"
  } else {
    set slack [expr { [get_property $path slack] * $to_ns }]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%s %s %.4f %s" $check $scene $slack $endpoint]
  }
}
close $report

report_checks -path_delay max -scenes slow -fields {slew capacitance} -digits 1
report_checks -path_delay min -scenes fast -fields {slew capacitance} -digits 1
