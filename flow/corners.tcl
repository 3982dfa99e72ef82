# The flow's hook after its final report (POST_FINAL_REPORT_TCL in flow/config.mk): the worst path of each path
# group for setup and for hold at each of the flow's corners, one corner at a time, on the routed design with the
# parasitics that the final report extracted, into reports/.../6_corners.rpt for flow/run.py. Each section starts
# with a marker line and the file ends with one, so that a missing section or a cut file is seen.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach {check minmax} {setup max hold min} {
    set f [open $rpt a]
    puts $f "== corner $corner $check"
    close $f
    report_checks -path_delay $minmax -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 4 \
      >> $rpt
  }
}
set f [open $rpt a]
puts $f "== end"
close $f
