# ------------------------------------------------------------------
# antenna.tcl: antenna check of the routed sequencer
# ------------------------------------------------------------------

read_db $::env(FLOW_ODB)
check_antennas -report_file $::env(FLOW_REPORT)
