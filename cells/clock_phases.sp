* clock_phases: non-overlapping track and hold phases from clk, sky130_fd_sc_hd cells only

.subckt clock_phases clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss

* input buffers
xclkbuf clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_2 $ two stages, no floating node
xclkinv clk_in vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_1 $ hold-side gate, one stage
xenbuf en vss vss vdd vdd en_in sky130_fd_sc_hd__buf_2 $ drives the four clear inputs

* enable release, a master and a slave NAND latch cleared by en low
* The master sets while clk is low and the slave at the next rising clk edge, so run rises
* only there. In a kit nand2 input A drives the NMOS next to the output and B the one next to
* vss (nand3: A, B, C from the output down). A series node left at vss when the device above
* it is off is kicked below vss by a falling gate below it, so in each gate a lower input never
* falls while an upper one is low, in running and at the mode changes, except where noted.
* The master's set input takes its own master_n, so it falls once at an enable and then stays
* high while running, and nothing in the master moves from period to period.
xmasterset clk_n en_in master_n vss vss vdd vdd master_set_n sky130_fd_sc_hd__nand3_1 $ minimum, latch input
xmaster master_n master_set_n vss vss vdd vdd master sky130_fd_sc_hd__nand2_1 $ minimum, one gate load
xmasterclr master en_in vss vss vdd vdd master_n sky130_fd_sc_hd__nand2_1 $ minimum, two gate loads
* The slave's run_n is constant while running, so it is B. It falls once at an enable while
* slave_set_n is low, the one exception.
xslaveset clk_in master vss vss vdd vdd slave_set_n sky130_fd_sc_hd__nand2_1 $ minimum, latch input
xslave slave_set_n run_n vss vss vdd vdd run sky130_fd_sc_hd__nand2_1 $ drives the two AND gates
xslaveclr run en_in vss vss vdd vdd run_n sky130_fd_sc_hd__nand2_1 $ drives the keep gates and the stop chain

* phase gating
xgatetrk clk_in run vss vss vdd vdd trk_gate sky130_fd_sc_hd__and2_4 $ no floating node in the output stage
xgatehld clk_n run vss vss vdd vdd hld_gate sky130_fd_sc_hd__and2_4 $ matches the track side

* cross-coupled NAND pair
* The gate input falls first at each clk edge and the feedback after it, so the feedback is A.
xnandtrk hld_fb trk_gate vss vss vdd vdd trk_n sky130_fd_sc_hd__nand2_2 $ x2 for the clkinv_8 input
xnandhld trk_fb hld_gate vss vss vdd vdd hld_n sky130_fd_sc_hd__nand2_2 $ matches the track side

* feedback delays, inv_1 chains each loaded by the next stage
* Each chain starts at trk or hld, after the drivers, so the gap also covers the output stage.
* The kit's delay cells have long-channel middle stages whose outputs swing past both rails at
* a sharp input edge, so only short-channel inverters are used. trk_d1 is a tap of the track
* chain for smp_b. The chain lines are typed by cells/chains.py.
xdlytrk1 trk vss vss vdd vdd trk_1 sky130_fd_sc_hd__inv_1
xdlytrk2 trk_1 vss vss vdd vdd trk_2 sky130_fd_sc_hd__inv_1
xdlytrk3 trk_2 vss vss vdd vdd trk_3 sky130_fd_sc_hd__inv_1
xdlytrk4 trk_3 vss vss vdd vdd trk_4 sky130_fd_sc_hd__inv_1
xdlytrk5 trk_4 vss vss vdd vdd trk_5 sky130_fd_sc_hd__inv_1
xdlytrk6 trk_5 vss vss vdd vdd trk_6 sky130_fd_sc_hd__inv_1
xdlytrk7 trk_6 vss vss vdd vdd trk_7 sky130_fd_sc_hd__inv_1
xdlytrk8 trk_7 vss vss vdd vdd trk_8 sky130_fd_sc_hd__inv_1
xdlytrk9 trk_8 vss vss vdd vdd trk_9 sky130_fd_sc_hd__inv_1
xdlytrk10 trk_9 vss vss vdd vdd trk_10 sky130_fd_sc_hd__inv_1
xdlytrk11 trk_10 vss vss vdd vdd trk_11 sky130_fd_sc_hd__inv_1
xdlytrk12 trk_11 vss vss vdd vdd trk_12 sky130_fd_sc_hd__inv_1
xdlytrk13 trk_12 vss vss vdd vdd trk_d1 sky130_fd_sc_hd__inv_1
xdlytrk14 trk_d1 vss vss vdd vdd trk_14 sky130_fd_sc_hd__inv_1
xdlytrk15 trk_14 vss vss vdd vdd trk_15 sky130_fd_sc_hd__inv_1
xdlytrk16 trk_15 vss vss vdd vdd trk_16 sky130_fd_sc_hd__inv_1
xdlytrk17 trk_16 vss vss vdd vdd trk_17 sky130_fd_sc_hd__inv_1
xdlytrk18 trk_17 vss vss vdd vdd trk_18 sky130_fd_sc_hd__inv_1
xdlytrk19 trk_18 vss vss vdd vdd trk_19 sky130_fd_sc_hd__inv_1
xdlytrk20 trk_19 vss vss vdd vdd trk_20 sky130_fd_sc_hd__inv_1
xdlytrk21 trk_20 vss vss vdd vdd trk_21 sky130_fd_sc_hd__inv_1
xdlytrk22 trk_21 vss vss vdd vdd trk_22 sky130_fd_sc_hd__inv_1
xdlytrk23 trk_22 vss vss vdd vdd trk_23 sky130_fd_sc_hd__inv_1
* The chain's end is ANDed with its first stage, so the feedback falls two gates after its
* phase rises and rises only a whole chain after the phase is low. A disable just after a
* phase starts finds the feedback already low, and a cut-short phase cannot leave it high.
xfbtrk trk_23 trk_1 vss vss vdd vdd trk_fb sky130_fd_sc_hd__and2_4 $ no floating node in the output stage
xdlyhld1 hld vss vss vdd vdd hld_1 sky130_fd_sc_hd__inv_1
xdlyhld2 hld_1 vss vss vdd vdd hld_2 sky130_fd_sc_hd__inv_1
xdlyhld3 hld_2 vss vss vdd vdd hld_3 sky130_fd_sc_hd__inv_1
xdlyhld4 hld_3 vss vss vdd vdd hld_4 sky130_fd_sc_hd__inv_1
xdlyhld5 hld_4 vss vss vdd vdd hld_5 sky130_fd_sc_hd__inv_1
xdlyhld6 hld_5 vss vss vdd vdd hld_6 sky130_fd_sc_hd__inv_1
xdlyhld7 hld_6 vss vss vdd vdd hld_7 sky130_fd_sc_hd__inv_1
xdlyhld8 hld_7 vss vss vdd vdd hld_8 sky130_fd_sc_hd__inv_1
xdlyhld9 hld_8 vss vss vdd vdd hld_9 sky130_fd_sc_hd__inv_1
xdlyhld10 hld_9 vss vss vdd vdd hld_10 sky130_fd_sc_hd__inv_1
xdlyhld11 hld_10 vss vss vdd vdd hld_11 sky130_fd_sc_hd__inv_1
xdlyhld12 hld_11 vss vss vdd vdd hld_12 sky130_fd_sc_hd__inv_1
xdlyhld13 hld_12 vss vss vdd vdd hld_13 sky130_fd_sc_hd__inv_1
xdlyhld14 hld_13 vss vss vdd vdd hld_14 sky130_fd_sc_hd__inv_1
xdlyhld15 hld_14 vss vss vdd vdd hld_15 sky130_fd_sc_hd__inv_1
xdlyhld16 hld_15 vss vss vdd vdd hld_16 sky130_fd_sc_hd__inv_1
xdlyhld17 hld_16 vss vss vdd vdd hld_17 sky130_fd_sc_hd__inv_1
xdlyhld18 hld_17 vss vss vdd vdd hld_18 sky130_fd_sc_hd__inv_1
xdlyhld19 hld_18 vss vss vdd vdd hld_19 sky130_fd_sc_hd__inv_1
xdlyhld20 hld_19 vss vss vdd vdd hld_20 sky130_fd_sc_hd__inv_1
xdlyhld21 hld_20 vss vss vdd vdd hld_21 sky130_fd_sc_hd__inv_1
xdlyhld22 hld_21 vss vss vdd vdd hld_22 sky130_fd_sc_hd__inv_1
xdlyhld23 hld_22 vss vss vdd vdd hld_23 sky130_fd_sc_hd__inv_1
xdlyhld24 hld_23 vss vss vdd vdd hld_24 sky130_fd_sc_hd__inv_1
xdlyhld25 hld_24 vss vss vdd vdd hld_25 sky130_fd_sc_hd__inv_1
xfbhld hld_25 hld_1 vss vss vdd vdd hld_fb sky130_fd_sc_hd__and2_4 $ matches the track side

* output drivers
xtrkdrv trk_n vss vss vdd vdd trk sky130_fd_sc_hd__clkinv_8 $ balanced edges into 150 fF
xtrkmid trk_n vss vss vdd vdd trk_p sky130_fd_sc_hd__clkinv_2 $ short extra stage for trk_b
xtrkbdrv trk_p vss vss vdd vdd trk_b sky130_fd_sc_hd__clkinv_8 $ same drive as trk
xhldmid hld_n vss vss vdd vdd hld_p sky130_fd_sc_hd__clkinv_2 $ short extra stage for hld_b
xhldbdrv hld_p vss vss vdd vdd hld_b sky130_fd_sc_hd__clkinv_8 $ drives the dummy pull-downs
* hld is taken after hld_b, so the dummy generator's pull-downs are off before its gate drive starts
xhlddrv hld_b vss vss vdd vdd hld sky130_fd_sc_hd__clkinv_4 $ light load, gp switches only

* late-rising trk_b for the g_main pull-down
* g_bi must be low before g_main starts to fall, so smp_b rises thirteen inverters after trk
* and falls with it. trk_d1 falls last, so it is the NAND's A input.
xsmp trk_d1 trk_b vss vss vdd vdd smp_b sky130_fd_sc_hd__and2_4 $ drives the 5 V pull-down gate
* smp follows smp_b, so the gate drive of the main generator starts only once its pull-down is off
xsmpinv smp_b vss vss vdd vdd smp sky130_fd_sc_hd__clkinv_2 $ light load, gp switches only

* p-well and bottom-plate releases, also held high while disabled
* A disable must release a well only after its gate is low, as a clk edge does, so
* run alone may not raise them: each keep signal stays high until the delayed
* feedback of its own phase shows that phase off. The disable reaches the keep gates also as
* stop, run_n delayed by a chain longer than a phase takes from the NAND pair to its
* feedback, so a phase already under way when en falls has pulled its feedback low first.
* run_n itself is the third input, so that an enable still frees the wells at once.
xdlystop1 run_n vss vss vdd vdd stop_1 sky130_fd_sc_hd__inv_1
xdlystop2 stop_1 vss vss vdd vdd stop_2 sky130_fd_sc_hd__inv_1
xdlystop3 stop_2 vss vss vdd vdd stop_3 sky130_fd_sc_hd__inv_1
xdlystop4 stop_3 vss vss vdd vdd stop_4 sky130_fd_sc_hd__inv_1
xdlystop5 stop_4 vss vss vdd vdd stop_5 sky130_fd_sc_hd__inv_1
xdlystop6 stop_5 vss vss vdd vdd stop_6 sky130_fd_sc_hd__inv_1
xdlystop7 stop_6 vss vss vdd vdd stop_7 sky130_fd_sc_hd__inv_1
xdlystop8 stop_7 vss vss vdd vdd stop_8 sky130_fd_sc_hd__inv_1
xdlystop9 stop_8 vss vss vdd vdd stop_9 sky130_fd_sc_hd__inv_1
xdlystop10 stop_9 vss vss vdd vdd stop_10 sky130_fd_sc_hd__inv_1
xdlystop11 stop_10 vss vss vdd vdd stop_11 sky130_fd_sc_hd__inv_1
xdlystop12 stop_11 vss vss vdd vdd stop_12 sky130_fd_sc_hd__inv_1
xdlystop13 stop_12 vss vss vdd vdd stop_13 sky130_fd_sc_hd__inv_1
xdlystop14 stop_13 vss vss vdd vdd stop_14 sky130_fd_sc_hd__inv_1
xdlystop15 stop_14 vss vss vdd vdd stop_15 sky130_fd_sc_hd__inv_1
xdlystop16 stop_15 vss vss vdd vdd stop sky130_fd_sc_hd__inv_1
* In a kit nand3, A is next to the output and C next to vss. The feedback falls every period
* and the other two only at an enable, run_n first, so the order is feedback, stop, run_n.
* keep falls only at a disable, possibly while the phase input is low, so keep is A in the
* release gates.
xkeepmain trk_fb stop run_n vss vss vdd vdd keep_main sky130_fd_sc_hd__nand3_1 $ running, or track long off
xkeepdummy hld_fb stop run_n vss vss vdd vdd keep_dummy sky130_fd_sc_hd__nand3_1 $ running, or hold long off
xrelmain keep_main hld_b vss vss vdd vdd rel_main sky130_fd_sc_hd__nand2_1 $ hold, or disabled
xreldummy keep_dummy trk_b vss vss vdd vdd rel_dummy sky130_fd_sc_hd__nand2_1 $ track, or disabled

.ends clock_phases
