# Sign-off timing of the routed clock_phases at the slow and fast corners: worst slacks,
# an SDF for each corner and the port shapes for labelling.
# Inputs (environment): RESULTS, OUT, SLOW_LIB_FILES, FAST_LIB_FILES, CLOCK_PHASES_SDC
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(CLOCK_PHASES_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set paths [find_timing_paths -path_delay $min_max -corner $corner -group_path_count 1000]
    puts "paths $corner $check [llength $paths]"
    puts "slack $corner $check [format %.4f [sta::worst_slack -$min_max -corner $corner]]"
  }
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded -digits 3 \
    > $::env(OUT)/timing_$corner.rpt
  write_sdf -corner $corner -divider / -digits 4 -include_typ -no_timestamp $::env(OUT)/clock_phases_$corner.sdf
}

# port shapes: net, layer, box in um
set dbu [[ord::get_db_block] getDefUnits]
set pins [open $::env(OUT)/pins.txt w]
foreach bterm [[ord::get_db_block] getBTerms] {
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      puts $pins [format "%s %s %.3f %.3f %.3f %.3f" [$bterm getName] \
        [[$box getTechLayer] getName] \
        [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
        [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
    }
  }
}
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] != "POWER" && [$net getSigType] != "GROUND" } { continue }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] } { continue }
      puts $pins [format "%s %s %.3f %.3f %.3f %.3f" [$net getName] \
        [[$wire getTechLayer] getName] \
        [expr {[$wire xMin] / double($dbu)}] [expr {[$wire yMin] / double($dbu)}] \
        [expr {[$wire xMax] / double($dbu)}] [expr {[$wire yMax] / double($dbu)}]]
    }
  }
}
close $pins
