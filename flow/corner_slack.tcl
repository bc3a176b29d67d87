# ============================================================================
# corner_slack.tcl        Worst setup and hold slack at each corner
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {name delay} {setup max hold min} {
        set slacks {}
        foreach path [find_timing_paths -corner $corner -path_delay $delay -group_path_count 10000] {
            lappend slacks [get_property $path slack]
        }
        if {![llength $slacks]} {
            error "no $delay path at the $corner corner"
        }
        puts $report [format "%-6s %-5s %.4f" $name $corner [tcl::mathfunc::min {*}$slacks]]
    }
}
close $report
