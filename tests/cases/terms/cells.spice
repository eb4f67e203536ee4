* The cells of bench pedestal (cut down by hand: one device or wire of each kind)
* core, extracted by the project
.subckt core vin vout g_main g_dummy vcopy pw_main pw_dummy rel_main vss
X0 vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.15
X1 vin g_main vout pw_main sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15
X2 pw_dummy g_dummy vcopy pw_dummy sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 vss rel_main pw_main vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 vcopy vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vout vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 g_main vout 5.9e-16
Cw1 g_dummy vout 4.8e-16
Cw2 vin vout 3.0e-15
.ends core
.subckt other a b
X0 vout g_dummy vout b sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 1e-15
.ends other
