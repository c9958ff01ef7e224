# ==============================================================================
# slack.tcl                      Worst setup and hold slack by corner
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  puts stderr "slack.tcl: no extracted parasitics in $spef"
  exit 1
}
read_spef $spef
set_propagated_clock [all_clocks]

# One line per corner and check
set report [open $::env(REPORTS_DIR)/rotor_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check option} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $option]
    puts $report [format "%-6s %-6s %9.4f" $corner $check $slack]
  }
}
close $report
