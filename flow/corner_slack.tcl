# ======================================================================
# corner_slack.tcl  Worst setup and hold slack at each corner
# ======================================================================
# Sourced by the flow after its final report, on the routed design with its extracted parasitics
# and the derated SDC

sta::redirect_string_begin
report_units
set units_report [sta::redirect_string_end]
if { ![regexp -line {^\s*time\s+(\S+)\s*$} $units_report -> time_unit] } {
  error "corner_slack: no time unit in report_units"
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "unit = $time_unit"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold = %.4f"  $corner [sta::worst_slack -corner $corner -min]]
}
close $report
