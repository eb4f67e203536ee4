* hand-written case in the form of Magic's netlist of core, with its wiring
.subckt core vin vout vdd vss
X0 vin g_main mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 g_main vss 2e-15
Cw1 vss g_main 1.5e-15
Cw2 g_main vin 3e-16
Cw3 mid vout 5e-17
Cw4 xbm_top g_main 9e-16
Cw5 vdd vss 4e-14
Cw6 vout vss 0.02p
.ends
