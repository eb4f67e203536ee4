* testbench harness: clock and enable buffers, 100 ohm source, the IP and its comparator load
.include ../cells/tubhold.sp
.include ../cells/wells.sp

vbench vdd_bench 0 {vdd}
xclkbuf clk_src 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_2
xenbuf en_src 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__clkbuf_2

rsrc vin_src vin 100
xdut vin vout clk en vdd_ip 0 tubhold

* comparator input pair, biased from the bench supply
xcmp vout vref ibias vdd_bench 0 comparator_pair
vref vref 0 0.9
ibias ibias 0 20u
