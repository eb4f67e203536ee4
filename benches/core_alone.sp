* tubhold core alone: boost ratio and copy at the bottom, middle and top of the range
* The phase inputs come from kit buffers on the bench supply, timed as clock_phases times
* them while running (tt, delays rounded up): the gap between phases 3 ns, smp_b one delay
* cell (1 ns) after trk_b, rel_main with hld and rel_dummy with trk. vin comes through
* 100 ohm, and vout drives one input device of the comparator, its next stage.
.include ../cells/wells.sp

vsup vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference clock: track from 10 ns for 90 ns, period 200 ns
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)

* phases
vtrk trk_src 0 pulse(0 {vdd} 13n 200p 200p 87.3n 200n)
vsmp smp_src 0 pulse(0 {vdd} 13n 200p 200p 88.3n 200n)
vhld hld_src 0 pulse(0 {vdd} 103n 200p 200p 107.3n 200n)
xbtrk trk_src 0 0 vdd_bench vdd_bench trk sky130_fd_sc_hd__clkbuf_8
xbtrkb trk_src 0 0 vdd_bench vdd_bench trk_n sky130_fd_sc_hd__clkinv_8
xbsmp smp_src 0 0 vdd_bench vdd_bench smp sky130_fd_sc_hd__clkbuf_2
xbsmpb smp_src 0 0 vdd_bench vdd_bench smp_n sky130_fd_sc_hd__clkinv_4
xbhld hld_src 0 0 vdd_bench vdd_bench hld sky130_fd_sc_hd__clkbuf_4
xbhldb hld_src 0 0 vdd_bench vdd_bench hld_n sky130_fd_sc_hd__clkinv_8
xbrelm hld_src 0 0 vdd_bench vdd_bench rel_main sky130_fd_sc_hd__clkbuf_1
xbreld trk_src 0 0 vdd_bench vdd_bench rel_dummy sky130_fd_sc_hd__clkbuf_1

* the core with the p-well junctions that extraction leaves out
.subckt core_bench vin vout trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss
xcore vin vout trk trk_b smp smp_b hld hld_b rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd vss core
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd wells
.ends core_bench
xdut vin vout trk trk_n smp smp_n hld hld_n rel_main rel_dummy vdd_ip 0 core_bench

* first period settles at 0.9 V, then one level a period
vsrc vin_src 0 pwl(0 0.9 150n 0.9 151n 0.1 350n 0.1 351n 0.9 550n 0.9 551n 1.7)
rsrc vin_src vin 100

* load: one input device of the comparator (8 um / 0.5 um PMOS) on a 10 uA tail
xmload 0 vout tail vdd_bench sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
itail vdd_bench tail 10u

.save v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.tran 0.5n 720n

.control
run
write core_alone.raw v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.endc
.end
