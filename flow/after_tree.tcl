# constraints back, with the clock propagated through the kit buffers
set ::clock_tree_built 1
read_sdc $::env(CLOCK_PHASES_SDC)
set_propagated_clock [all_clocks]
