# No clock tree: the clock net is the kit cells' own. Clocks are taken away so that
# clock_tree_synthesis and repair_clock_inverters find nothing, and after_tree.tcl
# puts the constraints back.
source $::env(CLOCK_PHASES_FLOW)/pad.tcl
foreach clock [all_clocks] {
  delete_clock $clock
}
