// clock_phases makes tubhold's track (trk) and hold (hld) phases from clk, with a gap between
// them set by four delay cells in each feedback path of a cross-coupled NAND pair. A flip-flop
// releases en at a rising clk edge, so the first phase after a release is always a track, and en
// low clears both phases. The p-well and bottom-plate releases (rel_main, rel_dummy) stay high
// while disabled and let a well go only after the delayed feedback shows its phase off.
//
// Every gate is a sky130_fd_sc_hd cell instantiated by name, the same cells and connections as
// cells/clock_phases.sp, so the stock flow places this netlist as it stands.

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
    logic tie_hi, tie_lo, run, run_n;
    logic trk_gate, hld_gate, trk_n, hld_n, trk_p, hld_p;
    logic trk_d1, trk_d2, trk_d3, trk_fb;
    logic hld_d1, hld_d2, hld_d3, hld_fb;
    logic keep_main, keep_dummy;

    // input buffers
    sky130_fd_sc_hd__clkbuf_1 xclkbuf (.A(clk), .X(clk_in));
    sky130_fd_sc_hd__clkinv_1 xclkinv (.A(clk_in), .Y(clk_n));
    sky130_fd_sc_hd__buf_1 xenbuf (.A(en), .X(en_in));

    // enable release
    sky130_fd_sc_hd__conb_1 xtie (.HI(tie_hi), .LO(tie_lo));
    sky130_fd_sc_hd__dfrtp_1 xrelease (.CLK(clk_in), .D(tie_hi), .RESET_B(en_in), .Q(run));

    // phase gating
    sky130_fd_sc_hd__and2_1 xgatetrk (.A(clk_in), .B(run), .X(trk_gate));
    sky130_fd_sc_hd__and2_1 xgatehld (.A(clk_n), .B(run), .X(hld_gate));

    // cross-coupled NAND pair
    sky130_fd_sc_hd__nand2_2 xnandtrk (.A(trk_gate), .B(hld_fb), .Y(trk_n));
    sky130_fd_sc_hd__nand2_2 xnandhld (.A(hld_gate), .B(trk_fb), .Y(hld_n));

    // feedback delays, from the driven outputs
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlytrk1 (.A(trk_b), .X(trk_d1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlytrk2 (.A(trk_d1), .X(trk_d2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlytrk3 (.A(trk_d2), .X(trk_d3));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlytrk4 (.A(trk_d3), .X(trk_fb));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlyhld1 (.A(hld_b), .X(hld_d1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlyhld2 (.A(hld_d1), .X(hld_d2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlyhld3 (.A(hld_d2), .X(hld_d3));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xdlyhld4 (.A(hld_d3), .X(hld_fb));

    // output drivers
    sky130_fd_sc_hd__clkinv_8 xtrkdrv (.A(trk_n), .Y(trk));
    sky130_fd_sc_hd__clkinv_2 xtrkmid (.A(trk_n), .Y(trk_p));
    sky130_fd_sc_hd__clkinv_8 xtrkbdrv (.A(trk_p), .Y(trk_b));
    sky130_fd_sc_hd__clkinv_2 xhldmid (.A(hld_n), .Y(hld_p));
    sky130_fd_sc_hd__clkinv_8 xhldbdrv (.A(hld_p), .Y(hld_b));
    sky130_fd_sc_hd__clkinv_4 xhlddrv (.A(hld_b), .Y(hld));

    // late-rising trk_b for the g_main pull-down
    sky130_fd_sc_hd__and2_4 xsmp (.A(trk_b), .B(trk_d1), .X(smp_b));
    sky130_fd_sc_hd__clkinv_2 xsmpinv (.A(smp_b), .Y(smp));

    // well releases: a disable lets a well go only once its own phase is seen off
    sky130_fd_sc_hd__inv_1 xruninv (.A(run), .Y(run_n));
    sky130_fd_sc_hd__nand2_1 xkeepmain (.A(run_n), .B(trk_fb), .Y(keep_main));
    sky130_fd_sc_hd__nand2_1 xkeepdummy (.A(run_n), .B(hld_fb), .Y(keep_dummy));
    sky130_fd_sc_hd__nand2_1 xrelmain (.A(hld_b), .B(keep_main), .Y(rel_main));
    sky130_fd_sc_hd__nand2_1 xreldummy (.A(trk_b), .B(keep_dummy), .Y(rel_dummy));

endmodule
