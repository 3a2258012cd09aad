# ============================================================================
# slack.tcl                    worst slack of the final database per corner
# ============================================================================

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# The committed SDC is read with the tree built, as after the clock tree step.
# Its set_load comes after the first SPEF, so the SPEF is read again.
set spef $::env(RESULTS_DIR)/6_final.spef
read_spef $spef
set ::clock_tree_built 1
read_sdc $::env(WAKE_SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
close $file

# report_worst_slack has no corner option, so the lines are written alike
foreach corner $::env(CORNERS) {
  set file [open $report a]
  puts $file "corner $corner"
  foreach side {max min} {
    set slack [sta::worst_slack -corner $corner -$side]
    puts $file [format "worst slack %s %.4f" $side $slack]
  }
  close $file
}

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set file [open $report a]
    puts $file "\npaths $corner $side"
    close $file
    report_checks -path_delay $side -corner $corner -format full_clock_expanded \
      -fields {slew cap input_pin} -digits 4 >> $report
  }
}
