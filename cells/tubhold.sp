* tubhold: top level, with the wiring and well estimates that extraction can't give
.subckt tubhold vin vout clk en vdd vss

xclk clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss clock_phases
xcore vin vout trk trk_b smp smp_b hld hld_b rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd vss core

* wires between clock_phases and the core (estimate, until clock_phases is drawn)
cw_trk trk vss 5f
cw_trkb trk_b vss 5f
cw_hld hld vss 5f
cw_hldb hld_b vss 5f
cw_smpb smp_b vss 5f
cw_smp smp vss 5f
cw_relmain rel_main vss 5f
cw_reldummy rel_dummy vss 5f

* isolated p-well junctions that extraction leaves out (cells/wells.sp)
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd wells
.ends tubhold
