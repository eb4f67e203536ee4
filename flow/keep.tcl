# Every instance and net stays as rtl/clock_phases.sv writes it, so that no repair or
# buffer removal can touch the delay chains, the NAND pair or the release flip-flop.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "clock_phases: dont_touch on [llength [get_cells *]] instances"
