* hand-written case in the form of Magic's netlist of core (two main fingers, two dummy fingers)
.subckt core vin vout g_main g_dummy pw_main pw_dummy vss
X0 vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=1.2 ps=10.4 w=1 l=0.15
X1 vin g_main vout pw_main sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15
X2 vout g_main vin pw_main sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X3 vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0 ps=0 w=1 l=0.15
X4 vout vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 g_main vout 6.2e-16
.ends core
