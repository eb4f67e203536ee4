module clock_phases (clk, en, trk);
 input clk;
 input en;
 output trk;

 sky130_fd_sc_hd__clkbuf_1 xclkbuf (.A(clk),
    .X(clk_in));
 sky130_fd_sc_hd__nand2_2 xnandtrk (.A(trk_gate),
    .B(hld_fb),
    .Y(trk_n));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_4 FILLER_0_1 ();
endmodule
