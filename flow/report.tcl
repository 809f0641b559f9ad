# ============================================================================
# report.tcl
# Worst paths at each corner
# ============================================================================
# Sourced after the final report, with the extracted parasitics read. The
# route section is already in the report.
set report [file join $::env(REPORTS_DIR) caspian_flow.rpt]

# READY falls on PD and SPEED through the clears of two registers. OpenSTA
# leaves clear arcs out by default, so the bound from SPEED and PD to READY
# would have no path to time.
set ::sta_preset_clear_arcs_enabled 1

proc section {report title} {
  set out [open $report a]
  puts $out "== $title"
  close $out
}

foreach scene $::env(CORNERS) {
  section $report "setup $scene"
  report_checks -path_delay max -scenes $scene -format end -group_path_count 1000 -digits 4 >> $report
  section $report "hold $scene"
  report_checks -path_delay min -scenes $scene -format end -group_path_count 1000 -digits 4 >> $report
}

section $report "end"
