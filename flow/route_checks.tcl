# ============================================================================
# route_checks.tcl
# Route and antenna violations of the filled layout
# ============================================================================
# Sourced before the final report's extraction, which reshapes the wires so
# that the router's check then finds shorts that are not in the layout.
set report [file join $::env(REPORTS_DIR) caspian_flow.rpt]

set antenna_nets [check_antennas -report_file [file join $::env(REPORTS_DIR) caspian_antennas.rpt]]
drt::check_drc -output_file [file join $::env(REPORTS_DIR) caspian_drc.rpt]
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || ![string is integer -strict $antenna_nets]} {
  error "route checks gave no count"
}

set out [open $report w]
puts $out "== route"
puts $out "drc_markers [$category getMarkerCount]"
puts $out "antenna_nets $antenna_nets"
close $out
