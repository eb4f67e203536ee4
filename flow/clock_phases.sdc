# clock_phases: clk at 5 MHz, high 90 ns (track)
create_clock -name clk -period 200 -waveform {0 90} [get_ports clk]

# 5% derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the bench's clkbuf_2 drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports {clk en}]

# en comes from the chip's power-on reset, launched at least 2 ns after a rising clk edge and
# settled 20 ns after it
set_input_delay -clock clk -max 20 [get_ports en]
set_input_delay -clock clk -min 2 [get_ports en]

# Every phase edge must be out by the held sample, 8 ns after its clk edge. The clock is data
# on these paths, launched at both of its edges, through the release latches too.
set phases [get_ports {trk trk_b smp smp_b hld hld_b rel_main rel_dummy}]
set_max_delay 8 -from [get_ports clk] -to $phases
set_min_delay 0 -from [get_ports clk] -to $phases

# An edge that has run through one delay chain into the NAND pair finds the other side
# already off, so no path runs through both chains. The keep gates pass a chain only while
# disabled, which the logic bench checks with the annotated delays.
set_false_path -through [get_pins xfbhld/X] -through [get_pins xfbtrk/X]
set_false_path -through [get_pins xfbtrk/X] -through [get_pins xfbhld/X]
set_false_path -through [get_pins {xkeepmain/A xkeepdummy/A}]

# A clk edge only ever raises run, at a rising edge and after clk_n has fallen, so the release
# opens the track side alone; run falls only with en
set_false_path -from [get_ports clk] -fall_through [get_pins xslave/Y]
set_false_path -from [get_ports clk] -through [get_pins xslave/Y] -through [get_pins xgatehld/B]

# loads of the clock_phases bench (the core's gates and the estimated wires)
set_load 0.150 [get_ports {trk trk_b hld hld_b}]
set_load 0.040 [get_ports smp_b]
set_load 0.010 [get_ports {smp rel_dummy}]
set_load 0.020 [get_ports rel_main]
