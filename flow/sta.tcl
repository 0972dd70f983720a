# One timing run of the routed wake sequencer at one corner (called by flow/run_flow.sh, once per corner,
# so that only one corner's Liberty and parasitics are loaded in a session).
# Reads 6_final.odb, the corner's Liberty, the committed SDC (flow/constraint.sdc, derates included),
# extracts the routed parasitics with the kit's OpenRCX rules for that corner (max RC at slow, min RC at
# fast), and writes two files: FLOW_REPORT, in sections that flow/flow_report.py reads line by line (every
# line must parse), and FLOW_PATHS, the worst paths in full for a reader (not parsed).
# Environment: FLOW_CORNER, FLOW_LIB, FLOW_RCX, FLOW_ODB, FLOW_SDC, FLOW_REPORT, FLOW_PATHS, FLOW_SPEF.

foreach v {FLOW_CORNER FLOW_LIB FLOW_RCX FLOW_ODB FLOW_SDC FLOW_REPORT FLOW_PATHS FLOW_SPEF} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts stderr "sta.tcl: $v is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
# the routed design has its clock tree: time it with the tree's delays
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# the constraints as STA holds them, written back out: the derates are read from here
set sdc_back "$::env(FLOW_REPORT).sdc"
write_sdc -no_timestamp $sdc_back

set rpt $::env(FLOW_REPORT)
file delete -force $rpt
# a section heading, appended to the report; OpenSTA's report commands append with >>
proc section { file name } {
  set f [open $file a]
  puts $f "== $name =="
  close $f
}
proc line { file text } {
  set f [open $file a]
  puts $f $text
  close $f
}

section $rpt "flow timing report"
line $rpt "corner = $::env(FLOW_CORNER)"
line $rpt "liberty = $::env(FLOW_LIB)"
line $rpt "rcx_rules = $::env(FLOW_RCX)"

section $rpt "clocks"
report_clock_properties >> $rpt

section $rpt "derates"
set f [open $sdc_back r]
foreach l [split [read $f] "\n"] {
  if { [string match "set_timing_derate*" $l] } { line $rpt $l }
}
close $f

section $rpt "worst setup"
report_worst_slack -max -digits 4 >> $rpt
section $rpt "worst hold"
report_worst_slack -min -digits 4 >> $rpt

section $rpt "check_setup"
check_setup -verbose >> $rpt

# Liberty's and the SDC's slew, capacitance and fanout limits: violators only (clean when empty)
section $rpt "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt

section $rpt "end"

set paths $::env(FLOW_PATHS)
file delete -force $paths
section $paths "worst setup path, corner $::env(FLOW_CORNER)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
section $paths "worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
section $paths "from the asynchronous inputs to the reset pins"
report_checks -path_delay max -from [get_ports {en bias_ok}] -digits 3 >> $paths
section $paths "outputs"
report_checks -path_delay max -to [get_ports {pre ready}] -digits 3 >> $paths
exit 0
