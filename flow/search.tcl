# Slack at the search rate

# Load one library view and the routed, extracted design
# The session reads the project's own constraints rather than 6_final.sdc, because the
# flow's copy has the lock rate written into it. A rate of "lock" leaves them as the
# flow had them.
set view $::env(SEARCH_VIEW)
set rate $::env(SEARCH_FB_MHZ)
set results $::env(RESULTS_DIR)
set report $::env(SEARCH_REPORT)
if {$rate ne "lock"} {
  set ::search_fb_mhz $rate
  set rate "$rate MHz"
}
read_liberty $::env(SEARCH_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SEARCH_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write the worst paths of each check
set channel [open $report a]
puts $channel "View: $view $rate"
close $channel
foreach {check path_delay} {setup max hold min} {
  set channel [open $report a]
  puts $channel "Check: $view $check"
  close $channel
  report_checks -path_delay $path_delay -format full_clock_expanded -digits 4 \
    -fields {slew cap} -group_path_count 3 >> $report
  set channel [open $report a]
  puts $channel [format "Worst: %s %s %.4f" $view $check \
    [expr {[sta::worst_slack_cmd $path_delay] * 1e9}]]
  close $channel
}
