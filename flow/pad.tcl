# conb_1 next to some cells breaks npc.2, so it gets a site of room on each side
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "sky130_fd_sc_hd__conb_1" } {
    set_placement_padding -instances [$inst getName] -left 1 -right 1
  }
}
