// clock_phases makes tubhold's track (trk) and hold (hld) phases from clk, with a gap between
// them set by an inverter chain in each feedback path of a cross-coupled NAND pair. A master and
// slave pair of NAND latches releases en at a rising clk edge, so the first phase after a release
// is always a track, and en low clears both latches and so both phases. The p-well and
// bottom-plate releases (rel_main, rel_dummy) stay high while disabled and let a well go only
// after the delayed feedback shows its phase off. Each feedback is the chain's end ANDed with
// its first stage, so it falls at once when its phase starts and rises a chain after it ends,
// and the disable reaches the release gates only after a phase under way has pulled its
// feedback low.
//
// Every gate is a sky130_fd_sc_hd cell instantiated by name, the same cells and connections as
// cells/clock_phases.sp, so the stock flow places this netlist as it stands. Each nand2 (and the
// NAND inside each and2) takes its inputs in an order where a lower input (nearer vss) does not
// fall while an upper one is low.

module clock_phases (
    input  logic clk,
    input  logic en,
    output logic trk,
    output logic trk_b,
    output logic smp,
    output logic smp_b,
    output logic hld,
    output logic hld_b,
    output logic rel_main,
    output logic rel_dummy
);

    logic clk_in, clk_n, en_in;
    logic master_set_n, master, master_n, slave_set_n, run, run_n;
    logic trk_gate, hld_gate, trk_n, hld_n, trk_p, hld_p;
    logic trk_1, trk_2, trk_3, trk_4, trk_5, trk_6, trk_7, trk_8, trk_9, trk_10, trk_11, trk_12, trk_d1, trk_14, trk_15, trk_16, trk_17, trk_18, trk_19, trk_20, trk_21, trk_22, trk_23, trk_fb;
    logic hld_1, hld_2, hld_3, hld_4, hld_5, hld_6, hld_7, hld_8, hld_9, hld_10, hld_11, hld_12, hld_13, hld_14, hld_15, hld_16, hld_17, hld_18, hld_19, hld_20, hld_21, hld_22, hld_23, hld_24, hld_25, hld_fb;
    logic stop_1, stop_2, stop_3, stop_4, stop_5, stop_6, stop_7, stop_8, stop_9, stop_10, stop_11, stop_12, stop_13, stop_14, stop_15, stop;
    logic keep_main, keep_dummy;

    // input buffers
    sky130_fd_sc_hd__buf_2 xclkbuf (.A(clk), .X(clk_in));
    sky130_fd_sc_hd__clkinv_1 xclkinv (.A(clk_in), .Y(clk_n));
    sky130_fd_sc_hd__buf_2 xenbuf (.A(en), .X(en_in));

    // enable release: master latch set while clk is low, slave at the rising clk edge
    sky130_fd_sc_hd__nand3_1 xmasterset (.A(clk_n), .B(en_in), .C(master_n), .Y(master_set_n));
    sky130_fd_sc_hd__nand2_1 xmaster (.A(master_n), .B(master_set_n), .Y(master));
    sky130_fd_sc_hd__nand2_1 xmasterclr (.A(master), .B(en_in), .Y(master_n));
    sky130_fd_sc_hd__nand2_1 xslaveset (.A(clk_in), .B(master), .Y(slave_set_n));
    sky130_fd_sc_hd__nand2_1 xslave (.A(slave_set_n), .B(run_n), .Y(run));
    sky130_fd_sc_hd__nand2_1 xslaveclr (.A(run), .B(en_in), .Y(run_n));

    // phase gating
    sky130_fd_sc_hd__and2_4 xgatetrk (.A(clk_in), .B(run), .X(trk_gate));
    sky130_fd_sc_hd__and2_4 xgatehld (.A(clk_n), .B(run), .X(hld_gate));

    // cross-coupled NAND pair, feedback on A
    sky130_fd_sc_hd__nand2_2 xnandtrk (.A(hld_fb), .B(trk_gate), .Y(trk_n));
    sky130_fd_sc_hd__nand2_2 xnandhld (.A(trk_fb), .B(hld_gate), .Y(hld_n));

    // feedback delays, from the driven outputs; trk_d1 is a tap of the track chain for smp_b
    // (chain lines typed by cells/chains.py)
    sky130_fd_sc_hd__inv_1 xdlytrk1 (.A(trk), .Y(trk_1));
    sky130_fd_sc_hd__inv_1 xdlytrk2 (.A(trk_1), .Y(trk_2));
    sky130_fd_sc_hd__inv_1 xdlytrk3 (.A(trk_2), .Y(trk_3));
    sky130_fd_sc_hd__inv_1 xdlytrk4 (.A(trk_3), .Y(trk_4));
    sky130_fd_sc_hd__inv_1 xdlytrk5 (.A(trk_4), .Y(trk_5));
    sky130_fd_sc_hd__inv_1 xdlytrk6 (.A(trk_5), .Y(trk_6));
    sky130_fd_sc_hd__inv_1 xdlytrk7 (.A(trk_6), .Y(trk_7));
    sky130_fd_sc_hd__inv_1 xdlytrk8 (.A(trk_7), .Y(trk_8));
    sky130_fd_sc_hd__inv_1 xdlytrk9 (.A(trk_8), .Y(trk_9));
    sky130_fd_sc_hd__inv_1 xdlytrk10 (.A(trk_9), .Y(trk_10));
    sky130_fd_sc_hd__inv_1 xdlytrk11 (.A(trk_10), .Y(trk_11));
    sky130_fd_sc_hd__inv_1 xdlytrk12 (.A(trk_11), .Y(trk_12));
    sky130_fd_sc_hd__inv_1 xdlytrk13 (.A(trk_12), .Y(trk_d1));
    sky130_fd_sc_hd__inv_1 xdlytrk14 (.A(trk_d1), .Y(trk_14));
    sky130_fd_sc_hd__inv_1 xdlytrk15 (.A(trk_14), .Y(trk_15));
    sky130_fd_sc_hd__inv_1 xdlytrk16 (.A(trk_15), .Y(trk_16));
    sky130_fd_sc_hd__inv_1 xdlytrk17 (.A(trk_16), .Y(trk_17));
    sky130_fd_sc_hd__inv_1 xdlytrk18 (.A(trk_17), .Y(trk_18));
    sky130_fd_sc_hd__inv_1 xdlytrk19 (.A(trk_18), .Y(trk_19));
    sky130_fd_sc_hd__inv_1 xdlytrk20 (.A(trk_19), .Y(trk_20));
    sky130_fd_sc_hd__inv_1 xdlytrk21 (.A(trk_20), .Y(trk_21));
    sky130_fd_sc_hd__inv_1 xdlytrk22 (.A(trk_21), .Y(trk_22));
    sky130_fd_sc_hd__inv_1 xdlytrk23 (.A(trk_22), .Y(trk_23));
    sky130_fd_sc_hd__and2_4 xfbtrk (.A(trk_23), .B(trk_1), .X(trk_fb));
    sky130_fd_sc_hd__inv_1 xdlyhld1 (.A(hld), .Y(hld_1));
    sky130_fd_sc_hd__inv_1 xdlyhld2 (.A(hld_1), .Y(hld_2));
    sky130_fd_sc_hd__inv_1 xdlyhld3 (.A(hld_2), .Y(hld_3));
    sky130_fd_sc_hd__inv_1 xdlyhld4 (.A(hld_3), .Y(hld_4));
    sky130_fd_sc_hd__inv_1 xdlyhld5 (.A(hld_4), .Y(hld_5));
    sky130_fd_sc_hd__inv_1 xdlyhld6 (.A(hld_5), .Y(hld_6));
    sky130_fd_sc_hd__inv_1 xdlyhld7 (.A(hld_6), .Y(hld_7));
    sky130_fd_sc_hd__inv_1 xdlyhld8 (.A(hld_7), .Y(hld_8));
    sky130_fd_sc_hd__inv_1 xdlyhld9 (.A(hld_8), .Y(hld_9));
    sky130_fd_sc_hd__inv_1 xdlyhld10 (.A(hld_9), .Y(hld_10));
    sky130_fd_sc_hd__inv_1 xdlyhld11 (.A(hld_10), .Y(hld_11));
    sky130_fd_sc_hd__inv_1 xdlyhld12 (.A(hld_11), .Y(hld_12));
    sky130_fd_sc_hd__inv_1 xdlyhld13 (.A(hld_12), .Y(hld_13));
    sky130_fd_sc_hd__inv_1 xdlyhld14 (.A(hld_13), .Y(hld_14));
    sky130_fd_sc_hd__inv_1 xdlyhld15 (.A(hld_14), .Y(hld_15));
    sky130_fd_sc_hd__inv_1 xdlyhld16 (.A(hld_15), .Y(hld_16));
    sky130_fd_sc_hd__inv_1 xdlyhld17 (.A(hld_16), .Y(hld_17));
    sky130_fd_sc_hd__inv_1 xdlyhld18 (.A(hld_17), .Y(hld_18));
    sky130_fd_sc_hd__inv_1 xdlyhld19 (.A(hld_18), .Y(hld_19));
    sky130_fd_sc_hd__inv_1 xdlyhld20 (.A(hld_19), .Y(hld_20));
    sky130_fd_sc_hd__inv_1 xdlyhld21 (.A(hld_20), .Y(hld_21));
    sky130_fd_sc_hd__inv_1 xdlyhld22 (.A(hld_21), .Y(hld_22));
    sky130_fd_sc_hd__inv_1 xdlyhld23 (.A(hld_22), .Y(hld_23));
    sky130_fd_sc_hd__inv_1 xdlyhld24 (.A(hld_23), .Y(hld_24));
    sky130_fd_sc_hd__inv_1 xdlyhld25 (.A(hld_24), .Y(hld_25));
    sky130_fd_sc_hd__and2_4 xfbhld (.A(hld_25), .B(hld_1), .X(hld_fb));

    // output drivers
    sky130_fd_sc_hd__clkinv_8 xtrkdrv (.A(trk_n), .Y(trk));
    sky130_fd_sc_hd__clkinv_2 xtrkmid (.A(trk_n), .Y(trk_p));
    sky130_fd_sc_hd__clkinv_8 xtrkbdrv (.A(trk_p), .Y(trk_b));
    sky130_fd_sc_hd__clkinv_2 xhldmid (.A(hld_n), .Y(hld_p));
    sky130_fd_sc_hd__clkinv_8 xhldbdrv (.A(hld_p), .Y(hld_b));
    sky130_fd_sc_hd__clkinv_4 xhlddrv (.A(hld_b), .Y(hld));

    // late-rising trk_b for the g_main pull-down
    sky130_fd_sc_hd__and2_4 xsmp (.A(trk_d1), .B(trk_b), .X(smp_b));
    sky130_fd_sc_hd__clkinv_2 xsmpinv (.A(smp_b), .Y(smp));

    // well releases: a disable, delayed past a phase's own feedback, lets a well go only once
    // that phase is seen off
    sky130_fd_sc_hd__inv_1 xdlystop1 (.A(run_n), .Y(stop_1));
    sky130_fd_sc_hd__inv_1 xdlystop2 (.A(stop_1), .Y(stop_2));
    sky130_fd_sc_hd__inv_1 xdlystop3 (.A(stop_2), .Y(stop_3));
    sky130_fd_sc_hd__inv_1 xdlystop4 (.A(stop_3), .Y(stop_4));
    sky130_fd_sc_hd__inv_1 xdlystop5 (.A(stop_4), .Y(stop_5));
    sky130_fd_sc_hd__inv_1 xdlystop6 (.A(stop_5), .Y(stop_6));
    sky130_fd_sc_hd__inv_1 xdlystop7 (.A(stop_6), .Y(stop_7));
    sky130_fd_sc_hd__inv_1 xdlystop8 (.A(stop_7), .Y(stop_8));
    sky130_fd_sc_hd__inv_1 xdlystop9 (.A(stop_8), .Y(stop_9));
    sky130_fd_sc_hd__inv_1 xdlystop10 (.A(stop_9), .Y(stop_10));
    sky130_fd_sc_hd__inv_1 xdlystop11 (.A(stop_10), .Y(stop_11));
    sky130_fd_sc_hd__inv_1 xdlystop12 (.A(stop_11), .Y(stop_12));
    sky130_fd_sc_hd__inv_1 xdlystop13 (.A(stop_12), .Y(stop_13));
    sky130_fd_sc_hd__inv_1 xdlystop14 (.A(stop_13), .Y(stop_14));
    sky130_fd_sc_hd__inv_1 xdlystop15 (.A(stop_14), .Y(stop_15));
    sky130_fd_sc_hd__inv_1 xdlystop16 (.A(stop_15), .Y(stop));
    sky130_fd_sc_hd__nand3_1 xkeepmain (.A(trk_fb), .B(stop), .C(run_n), .Y(keep_main));
    sky130_fd_sc_hd__nand3_1 xkeepdummy (.A(hld_fb), .B(stop), .C(run_n), .Y(keep_dummy));
    sky130_fd_sc_hd__nand2_1 xrelmain (.A(keep_main), .B(hld_b), .Y(rel_main));
    sky130_fd_sc_hd__nand2_1 xreldummy (.A(keep_dummy), .B(trk_b), .Y(rel_dummy));

endmodule
