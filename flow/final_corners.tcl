set reports $::env(REPORTS_DIR)
set corners_report $reports/6_corners.rpt
set paths_report $reports/6_corners_paths.rpt
close [open $corners_report w]
close [open $paths_report w]

# WORST ENDPOINTS AND PATHS, EACH CORNER ALONE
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

# CONSTRAINTS AS THE TIMER HOLDS THEM
write_sdc $reports/6_constraints.sdc

# GAPS IN THE CONSTRAINTS
sta::redirect_file_begin $reports/6_check_setup.rpt
check_setup -verbose
sta::redirect_file_end

# DELAYS FOR THE GATE-LEVEL RESET TEST
foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -include_typ -no_timestamp $::env(RESULTS_DIR)/6_final_$corner.sdf
}
