* clock_phases: non-overlapping track and hold phases from clk, sky130_fd_sc_hd cells only

.subckt clock_phases clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss

* input buffers
xclkbuf clk vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_1 $ balanced edges, light load
xclkinv clk_in vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_1 $ hold-side gate, one stage
xenbuf en vss vss vdd vdd en_in sky130_fd_sc_hd__buf_1 $ only drives RESET_B

* enable release
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ D held high
xrelease clk_in tie_hi en_in vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1 $ async clear, set at rising clk

* phase gating
xgatetrk clk_in run vss vss vdd vdd trk_gate sky130_fd_sc_hd__and2_1 $ smallest AND, one NAND input
xgatehld clk_n run vss vss vdd vdd hld_gate sky130_fd_sc_hd__and2_1 $ matches the track side

* cross-coupled NAND pair
xnandtrk trk_gate hld_fb vss vss vdd vdd trk_n sky130_fd_sc_hd__nand2_2 $ x2 for the clkinv_8 input
xnandhld hld_gate trk_fb vss vss vdd vdd hld_n sky130_fd_sc_hd__nand2_2 $ matches the track side

* feedback delays
* Each chain starts at trk_b or hld_b, after the drivers, so the gap also
* covers the output stage. dlygate4sd3_1 is not used because ngspice rejects
* the ss model card of its 0.5 um hvt PMOS.
xdlytrk1 trk_b vss vss vdd vdd trk_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ most delay per uW
xdlytrk2 trk_d1 vss vss vdd vdd trk_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ four cells set the gap
xdlytrk3 trk_d2 vss vss vdd vdd trk_d3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same cell, same delay
xdlytrk4 trk_d3 vss vss vdd vdd trk_fb sky130_fd_sc_hd__clkdlybuf4s50_1 $ ends at the hold NAND
xdlyhld1 hld_b vss vss vdd vdd hld_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same chain as the track side
xdlyhld2 hld_d1 vss vss vdd vdd hld_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ four cells set the gap
xdlyhld3 hld_d2 vss vss vdd vdd hld_d3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same cell, same delay
xdlyhld4 hld_d3 vss vss vdd vdd hld_fb sky130_fd_sc_hd__clkdlybuf4s50_1 $ ends at the track NAND

* output drivers
xtrkdrv trk_n vss vss vdd vdd trk sky130_fd_sc_hd__clkinv_8 $ balanced edges into 150 fF
xtrkmid trk_n vss vss vdd vdd trk_p sky130_fd_sc_hd__clkinv_2 $ short extra stage for trk_b
xtrkbdrv trk_p vss vss vdd vdd trk_b sky130_fd_sc_hd__clkinv_8 $ same drive as trk
xhldmid hld_n vss vss vdd vdd hld_p sky130_fd_sc_hd__clkinv_2 $ short extra stage for hld_b
xhldbdrv hld_p vss vss vdd vdd hld_b sky130_fd_sc_hd__clkinv_8 $ drives the dummy pull-downs
* hld is taken after hld_b, so the dummy generator's pull-downs are off before its gate drive starts
xhlddrv hld_b vss vss vdd vdd hld sky130_fd_sc_hd__clkinv_4 $ light load, gp switches only

* late-rising trk_b for the g_main pull-down
* g_bi must be low before g_main starts to fall, so smp_b rises one delay cell after
* trk_b and falls with it.
xsmp trk_b trk_d1 vss vss vdd vdd smp_b sky130_fd_sc_hd__and2_4 $ drives the 5 V pull-down gate
* smp follows smp_b, so the gate drive of the main generator starts only once its pull-down is off
xsmpinv smp_b vss vss vdd vdd smp sky130_fd_sc_hd__clkinv_2 $ light load, gp switches only

* p-well and bottom-plate releases, also held high while disabled
* A disable must release a well only after its gate is low, as a clk edge does, so
* run alone may not raise them: each keep signal stays high until the delayed
* feedback of its own phase shows that phase off.
xruninv run vss vss vdd vdd run_n sky130_fd_sc_hd__inv_1 $ light load, two gate inputs
xkeepmain run_n trk_fb vss vss vdd vdd keep_main sky130_fd_sc_hd__nand2_1 $ running, or track long off
xkeepdummy run_n hld_fb vss vss vdd vdd keep_dummy sky130_fd_sc_hd__nand2_1 $ running, or hold long off
xrelmain hld_b keep_main vss vss vdd vdd rel_main sky130_fd_sc_hd__nand2_1 $ hold, or disabled
xreldummy trk_b keep_dummy vss vss vdd vdd rel_dummy sky130_fd_sc_hd__nand2_1 $ track, or disabled

.ends clock_phases
