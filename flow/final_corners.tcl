# Run by the stock flow at the end of its final report (POST_FINAL_REPORT_TCL), on the routed design
# with its extracted parasitics. It writes what the flow bench reads:
#   6_corners.rpt       the worst endpoint of every path group, at each corner alone, setup and hold
#   6_corners_paths.rpt the worst setup and hold path at each corner, in full
#   6_constraints.sdc   the constraints as the timer holds them, derate included
#   6_check_setup.rpt   unclocked registers, unconstrained endpoints and other gaps in the constraints
# and, for the gate-level reset test, each corner's delays as 6_final_CORNER.sdf in the results.
set reports $::env(REPORTS_DIR)
set corners_report $reports/6_corners.rpt
set paths_report $reports/6_corners_paths.rpt
close [open $corners_report w]
close [open $paths_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $corners_report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format end -digits 3 >> $corners_report

    set out [open $paths_report a]
    puts $out "== worst $check path at the $corner corner"
    close $out
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} >> $paths_report
  }
}

write_sdc $reports/6_constraints.sdc

sta::redirect_file_begin $reports/6_check_setup.rpt
check_setup -verbose
sta::redirect_file_end

foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -include_typ -no_timestamp $::env(RESULTS_DIR)/6_final_$corner.sdf
}
