# nutiq_ctrl reports after extraction, sourced by the flow's final stage (POST_FINAL_REPORT_TCL)

# worst slack at each corner, in ns
set to_ns [expr {[sta::unit_scale time] / 1e-9}]
set report [open $::env(REPORTS_DIR)/nutiq_slack.rpt w]
puts $report "# worst slack after routing, extracted parasitics, ns"
foreach corner $::env(CORNERS) {
    puts $report [format "setup %s %.4f" $corner [expr {[worst_slack -max -corner $corner] * $to_ns}]]
    puts $report [format "hold %s %.4f" $corner [expr {[worst_slack -min -corner $corner] * $to_ns}]]
}
close $report

# Lift the clock groups to list every path between the two domains. A synchroniser's first
# flop is named meta in nutiq_sync, and every other endpoint needs its own reason.
unset_clock_groups -asynchronous -name domains
set report [open $::env(REPORTS_DIR)/nutiq_crossings.rpt w]
puts $report "# launch clock, capture clock, kind, endpoint"
foreach {launch capture} {ref_clk fb_clk fb_clk ref_clk} {
    set ends [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
        -path_delay max -group_path_count 100000 -endpoint_path_count 1]
    set names {}
    foreach end $ends {
        lappend names [get_full_name [get_property $end endpoint]]
    }
    foreach name [lsort -unique $names] {
        set kind [expr {[string match {*_sync.meta*} $name] ? "synchroniser" : "other"}]
        puts $report "$launch $capture $kind $name"
    }
}
close $report
