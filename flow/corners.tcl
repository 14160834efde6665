# Slack at each corner

# Report the worst paths of each corner on the routed, extracted design
# report_worst_slack gives only the worst over all corners, so each corner's paths are
# reported on their own and the flow script checks their worst against it.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $corner_report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set channel [open $corner_report a]
    puts $channel "Corner: $corner $check"
    close $channel
    report_checks -path_delay $path_delay -scenes $corner -format full_clock_expanded -digits 4 \
      -fields {slew cap} >> $corner_report
  }
}
