# Setup and hold paths at each corner

# Report each corner alone, because the stock report gives only the worst of
# the two.
foreach corner $::env(CORNERS) {
    set report [file join $::env(REPORTS_DIR) 6_paths_$corner.rpt]
    report_checks -path_delay min_max -scenes $corner -group_path_count 5 \
        -format full_clock_expanded -digits 4 > $report
}
