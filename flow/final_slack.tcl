# Lofter test logic: after the flow's final report (POST_FINAL_REPORT_TCL), on the routed block with its
# extracted parasitics. Writes 6_corner_slack.rpt, which flow/run_flow.py reads, in sections that each open
# with a line '=== ...':
#   check_setup               check_setup -verbose: empty when every port and endpoint is constrained
#   corner C setup | hold     the worst path of every path group at corner C (clocks, the bounded
#                             asynchronous inputs, recovery and removal), max or min
#   corner C async P max|min  the paths from the asynchronous input P alone: the max one bounded by its
#                             set_max_delay, and no min one (its hold is false)
set lofter_slack_rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set fh [open $lofter_slack_rpt w]
close $fh

proc lofter_section {path title} {
  set fh [open $path a]
  puts $fh "=== $title"
  close $fh
}

lofter_section $lofter_slack_rpt "check_setup"
check_setup -verbose >> $lofter_slack_rpt

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    lofter_section $lofter_slack_rpt "corner $corner $check"
    report_checks -path_delay $side -scenes $corner -digits 4 -format full_clock_expanded >> $lofter_slack_rpt
  }
  foreach port {wake bias_ok clk_osc wake_clr} {
    foreach side {max min} {
      lofter_section $lofter_slack_rpt "corner $corner async $port $side"
      report_checks -from [get_ports $port] -path_delay $side -scenes $corner -digits 4 >> $lofter_slack_rpt
    }
  }
}
