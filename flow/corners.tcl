# ----------------------------------------------------------------------------
# corners.tcl : final timing report of each corner
# ----------------------------------------------------------------------------

# The flow's own reports give the worst path over both corners only, so the
# worst setup and hold path of every path group is written for each corner.
foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
    report_checks -scenes $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap} -digits 4 > $report
    report_checks -scenes $corner -path_delay min -format full_clock_expanded \
        -fields {slew cap} -digits 4 >> $report
}

# Constraints in force at the final report, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_timing_constraints.sdc
