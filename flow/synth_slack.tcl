# worst slacks of the mapped netlist at both library corners, before
# placement, so with no wire load

source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

set failed 0
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts "synthesis setup_slack_${corner}_ps = [format %.1f $setup]"
  puts "synthesis hold_slack_${corner}_ps = [format %.1f $hold]"
  # an unconstrained corner reads as an infinite slack
  if { abs($setup) >= 1e20 } {
    puts "synthesis: no constrained path at the $corner corner"
    set failed 1
  } elseif { $setup < 0 } {
    puts "synthesis setup slack negative at the $corner corner"
    set failed 1
  }
}
exit $failed
