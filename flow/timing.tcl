# ------------------------------------------------------------------
# timing.tcl: worst slack of the routed sequencer at one corner
# ------------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is set again here so that the figures
# never depend on the SDC keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Paths for the log
# ------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------

# worst_slack covers every check of its kind (setup, recovery and path
# delays for max; hold and removal for min), and returns about 1e39 when
# nothing is timed.
set report [open $::env(FLOW_REPORT) w]
puts $report [format "%-16s %s"   corner         $::env(FLOW_CORNER)]
puts $report [format "%-16s %s"   liberty        [file tail $::env(FLOW_LIBERTY)]]
puts $report [format "%-16s %.4f" setup_slack_ns [sta::worst_slack -max]]
puts $report [format "%-16s %.4f" hold_slack_ns  [sta::worst_slack -min]]
close $report
