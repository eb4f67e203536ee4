* tubhold model fit: the main pair alone, the dummy generator held idle
* clock_phases drives the main side and rel_dummy as in cells/tubhold.sp. The core's hld is
* tied to vss and hld_b to vdd, so g_dummy stays low: what lands on vout is the main pair's
* own charge and feedthrough, rel_dummy's fall, then the main p-well's step. The middle-node
* switch stays open too, so mid is saved for the fit to take its moves out of vout.
.include ../../cells/comparator_pair.sp
.include ../../cells/wells.sp

vsup vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}
xclkbuf clk_src 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_2
xenbuf en_src 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__clkbuf_2
rsrc vin_src vin 100

xclk clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd_ip 0 clock_phases
xcore vin vout trk trk_b smp smp_b 0 vdd_ip rel_main rel_dummy_core pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd_ip 0 core
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd_ip wells

* rel_dummy reaches the core except in the last period, which repeats 0.9 V with rel_dummy
* held at vdd, so that the fit can take its fall out of the main switch's step
brel rel_dummy_core 0 v = v(rel_dummy) + v(keep_src) * (v(vdd_ip) - v(rel_dummy)) / v(vdd_ip)
vkeep keep_src 0 pwl(0 0 1955n 0 1955.2n {vdd})

* wire estimates of cells/tubhold.sp, hld and hld_b left on clock_phases
cw_trk trk 0 5f
cw_trkb trk_b 0 5f
cw_hld hld 0 5f
cw_hldb hld_b 0 5f
cw_smpb smp_b 0 5f
cw_smp smp 0 5f
cw_relmain rel_main 0 5f
cw_reldummy rel_dummy 0 5f

xcmp vout vref ibias vdd_bench 0 comparator_pair
vref vref 0 0.9
ibias ibias 0 20u

vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vsrc vin_src 0 pwl(0 0.9
+ 150n 0.9 151n 0.1  350n 0.1 351n 0.3  550n 0.3 551n 0.5
+ 750n 0.5 751n 0.7  950n 0.7 951n 0.9  1150n 0.9 1151n 1.1
+ 1350n 1.1 1351n 1.3  1550n 1.3 1551n 1.5  1750n 1.5 1751n 1.7  1950n 1.7 1951n 0.9)

* known charge for the hold capacitance: 10 fC into vout in the first hold, 120 to 130 ns
iprobe 0 vout pwl(0 0 120n 0 120.1n 1u 130n 1u 130.1n 0)

.save v(clk_src) v(vin_src) v(vout) v(rel_main) v(xcore.g_main) v(xcore.vcopy) v(xcore.mid)
.tran 0.5n 2150n

.control
run
write main.raw v(clk_src) v(vin_src) v(vout) v(rel_main) v(xcore.g_main) v(xcore.vcopy) v(xcore.mid)
.endc
.end
