# ============================================================================
# report.tcl -- routed logic's slack by corner and typical power
# ============================================================================
# Run through the flow's own make run, so that its variables and load
# script apply. With CORNERS set, prints each corner's worst setup and hold
# slack; with CORNERS empty the flow reads its typical library alone, and
# the power at the SDC's 250 MHz clock is printed.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

if { [env_var_exists_and_non_empty CORNERS] } {
  foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
  }
} else {
  set power [sta::design_power [sta::parse_scene {}]]
  puts [format "typical power_mw %.4f" [expr {[lindex $power 3] * 1e3}]]
  report_power
}
