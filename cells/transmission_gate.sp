* transmission_gate: plain CMOS switch on the IP's hold cap, the reference that tubhold is compared with
.subckt transmission_gate vin vout trk trk_b vdd vss

* NMOS with its body on vss, 14 um at 0.15 um, the gate area of the first single main switch
xn vin trk vout vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* PMOS, body on vdd. 62 um gives 57 ohm at 1.7 V, equal to the NMOS alone at 0.1 V (tt), so
* the on-resistance is the same at both ends of the range. No width flattens the middle, where
* both devices are near threshold and Ron peaks at about 410 ohm near 1 V.
xp vin trk_b vout vdd sky130_fd_pr__pfet_01v8 w=62 l=0.15 ad=17.98 as=17.98 pd=124.58 ps=124.58

* hold cap, the 5 units of C_H (1.03 pF)
xch1 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch2 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch3 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch4 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch5 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends transmission_gate
