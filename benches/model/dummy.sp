* tubhold model fit: the dummy fired three times in each hold, phases from kit buffers
* The main side samples each level once, timed as clock_phases times it at tt (as
* benches/core_alone.sp). Each hold then carries three hld pulses of 25 ns with 45 ns
* between them, where rel_dummy empties the bottom plate and pulls the dummy p-well to vss
* as a track phase would. Every pulse shares vcopy with the bottom plate again, so the
* later pulses see a lower vcopy against the same vout. Every pulse also ties mid to vcopy,
* the first one from where the pair and the main p-well left it.
.include ../../cells/comparator_pair.sp
.include ../../cells/wells.sp

vsup vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}
rsrc vin_src vin 100

* phases, one level every 300 ns: track from 13 ns to 100.5 ns, rel_main through the hold
* rel_main rises 3 ns before the first hld pulse, so that no pulse carries the main p-well's
* step, which the main-switch run measures
vtrk trk_src 0 pulse(0 {vdd} 13n 200p 200p 87.3n 300n)
vsmp smp_src 0 pulse(0 {vdd} 13n 200p 200p 88.3n 300n)
vrelm relm_src 0 pulse(0 {vdd} 102n 200p 200p 208.3n 300n)
vhld hld_src 0 pwl(0 0 105n 0 105.2n {vdd} 130n {vdd} 130.2n 0
+ 175n 0 175.2n {vdd} 200n {vdd} 200.2n 0 245n 0 245.2n {vdd} 270n {vdd} 270.2n 0 300n 0) r=0
vreld reld_src 0 pwl(0 {vdd} 100.5n {vdd} 100.7n 0 132n 0 132.2n {vdd}
+ 173n {vdd} 173.2n 0 202n 0 202.2n {vdd} 243n {vdd} 243.2n 0 272n 0 272.2n {vdd} 300n {vdd}) r=0
xbtrk trk_src 0 0 vdd_bench vdd_bench trk sky130_fd_sc_hd__clkbuf_8
xbtrkb trk_src 0 0 vdd_bench vdd_bench trk_n sky130_fd_sc_hd__clkinv_8
xbsmp smp_src 0 0 vdd_bench vdd_bench smp sky130_fd_sc_hd__clkbuf_2
xbsmpb smp_src 0 0 vdd_bench vdd_bench smp_n sky130_fd_sc_hd__clkinv_4
xbhld hld_src 0 0 vdd_bench vdd_bench hld sky130_fd_sc_hd__clkbuf_4
xbhldb hld_src 0 0 vdd_bench vdd_bench hld_n sky130_fd_sc_hd__clkinv_8
xbrelm relm_src 0 0 vdd_bench vdd_bench rel_main sky130_fd_sc_hd__clkbuf_1
xbreld reld_src 0 0 vdd_bench vdd_bench rel_dummy sky130_fd_sc_hd__clkbuf_1

xcore vin vout trk trk_n smp smp_n hld hld_n rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd_ip 0 core
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd_ip wells

xcmp vout vref ibias vdd_bench 0 comparator_pair
vref vref 0 0.9
ibias ibias 0 20u

* first period settles at 0.9 V, then one level a period, changed after the last pulse
vsrc vin_src 0 pwl(0 0.9
+ 290n 0.9 291n 0.1  590n 0.1 591n 0.3  890n 0.3 891n 0.5
+ 1190n 0.5 1191n 0.7  1490n 0.7 1491n 0.9  1790n 0.9 1791n 1.1
+ 2090n 1.1 2091n 1.3  2390n 1.3 2391n 1.5  2690n 1.5 2691n 1.7)

.save v(trk_src) v(hld_src) v(vin_src) v(vout) v(xcore.g_dummy) v(xcore.vcopy) v(xcore.mid)
.tran 0.5n 2980n

.control
run
write dummy.raw v(trk_src) v(hld_src) v(vin_src) v(vout) v(xcore.g_dummy) v(xcore.vcopy) v(xcore.mid)
.endc
.end
