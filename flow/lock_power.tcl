# Power in lock, on the final database and parasitics as the final report
# loads them, with every pin's activity from the gate-level simulation.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
read_vcd -scope $::env(DHARA_VCD_SCOPE) $::env(DHARA_VCD)

# REPORT
# Sections as report_metrics writes them, so the bench reads them alike.
set report $::env(DHARA_LOCK_REPORT)
file delete -force $report

proc heading {report title} {
  set out [open $report a]
  puts $out "=========================================================================="
  puts $out "lock $title"
  puts $out "--------------------------------------------------------------------------"
  close $out
}

proc line {report text} {
  set out [open $report a]
  puts $out $text
  close $out
}

heading $report report_activity_annotation
report_activity_annotation >> $report

heading $report report_power
foreach corner $::env(CORNERS) {
  line $report "Corner: $corner"
  report_power -corner $corner >> $report
}

heading $report report_clock_latency
foreach corner $::env(CORNERS) {
  line $report "Corner: $corner"
  report_clock_latency -scenes $corner >> $report
}

heading $report "report_net ref_clk"
report_net -corner slow -digits 3 ref_clk >> $report
