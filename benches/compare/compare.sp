* tubhold compare testbench: pedestal of the IP, of the IP with hld held low, and of a transmission gate
.include ../harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* first period settles at 0.9 V, then one level a period, as in the pedestal bench
vsrc vin_src 0 pwl(0 0.9
+ 150n 0.9 151n 0.1  350n 0.1 351n 0.3  550n 0.3 551n 0.5
+ 750n 0.5 751n 0.7  950n 0.7 951n 0.9  1150n 0.9 1151n 1.1
+ 1350n 1.1 1351n 1.3  1550n 1.3 1551n 1.5  1750n 1.5 1751n 1.7)

* the IP with hld at vss and hld_b at vdd, so the dummy never boosts
* clock_phases' own hld and hld_b drive only their wire estimates here.
.subckt tubhold_hld_low vin vout clk en vdd vss
xclk clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss clock_phases
xcore vin vout trk trk_b smp smp_b vss vdd rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd vss core
cw_trk trk vss 5f
cw_trkb trk_b vss 5f
cw_hld hld vss 5f
cw_hldb hld_b vss 5f
cw_smpb smp_b vss 5f
cw_smp smp vss 5f
cw_relmain rel_main vss 5f
cw_reldummy rel_dummy vss 5f
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd wells
.ends tubhold_hld_low

* the transmission gate, on trk and trk_b of its own clock_phases
.subckt gate_bench vin vout clk en vdd vss
xclk clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss clock_phases
xgate vin vout trk trk_b vdd vss transmission_gate
cw_trk trk vss 5f
cw_trkb trk_b vss 5f
cw_hld hld vss 5f
cw_hldb hld_b vss 5f
cw_smpb smp_b vss 5f
cw_smp smp vss 5f
cw_relmain rel_main vss 5f
cw_reldummy rel_dummy vss 5f
.ends gate_bench

* each variant with the harness's own source resistance, clock and enable buffers and load
rsrc_low vin_src vin_low 100
xclkbuf_low clk_src 0 0 vdd_bench vdd_bench clk_low sky130_fd_sc_hd__clkbuf_2
xenbuf_low en_src 0 0 vdd_bench vdd_bench en_low sky130_fd_sc_hd__clkbuf_2
xlow vin_low vout_low clk_low en_low vdd_ip 0 tubhold_hld_low
xcmp_low vout_low vref ibias_low vdd_bench 0 comparator_pair
ibias_low ibias_low 0 20u

rsrc_gate vin_src vin_gate 100
xclkbuf_gate clk_src 0 0 vdd_bench vdd_bench clk_gate sky130_fd_sc_hd__clkbuf_2
xenbuf_gate en_src 0 0 vdd_bench vdd_bench en_gate sky130_fd_sc_hd__clkbuf_2
xgate vin_gate vout_gate clk_gate en_gate vdd_ip 0 gate_bench
xcmp_gate vout_gate vref ibias_gate vdd_bench 0 comparator_pair
ibias_gate ibias_gate 0 20u

.save v(clk_src) v(vin_src) v(vout) v(vout_low) v(vout_gate)
.tran 0.5n 1920n

.control
run
write compare.raw v(clk_src) v(vin_src) v(vout) v(vout_low) v(vout_gate)
.endc
.end
