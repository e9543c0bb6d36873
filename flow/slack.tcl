# ------------------------------------------------------------------------------
# slack.tcl   Worst setup and hold slack of the routed sequencer
# ------------------------------------------------------------------------------
# Run through the flow's own make (target run), which sets the paths below.
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# One corner at a time
set lines {}
foreach corner {slow fast} {
    lappend lines "slack $corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
    lappend lines "slack $corner hold  [format %.4f [sta::worst_slack -min -corner $corner]]"
}

set report [open $::env(REPORTS_DIR)/slack.txt w]
puts $report [join $lines \n]
close $report
