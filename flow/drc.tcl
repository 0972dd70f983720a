# The routing and DRC checks of the finished wake sequencer that need OpenROAD (called by flow/run_flow.sh):
#   the detailed router's DRC checker run again on 6_final.odb (after fill), its markers written to
#   FLOW_FINAL_DRC in the router's own format (as the flow's 5_route_drc.rpt), and
#   check_antennas on 6_final.odb, its count of violating nets written to FLOW_ANTENNA.
# flow/flow_report.py counts the markers, reads the antenna count, and adds both to the flow's own reports.
# Environment: FLOW_ODB, FLOW_FINAL_DRC, FLOW_ANTENNA.

foreach v {FLOW_ODB FLOW_FINAL_DRC FLOW_ANTENNA} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts stderr "drc.tcl: $v is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
file delete -force $::env(FLOW_FINAL_DRC)
drt::check_drc -output_file $::env(FLOW_FINAL_DRC)
# check_antennas returns the number of nets that break the rule
set nets [check_antennas -report_file "$::env(FLOW_ANTENNA).detail"]

set f [open $::env(FLOW_ANTENNA) w]
puts $f "== antenna =="
puts $f "odb = $::env(FLOW_ODB)"
puts $f "violating_nets = $nets"
puts $f "== end =="
close $f
exit 0
