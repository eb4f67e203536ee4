* switch_pair: main switch, half-width dummy, their p-well switches and the hold cap
.subckt switch_pair vin vout g_main g_dummy vcopy rel_main rel_dummy pw_main pw_dummy vdd vss

* main switch, 14 um for Ron under 60 ohm at slow_cold with Vgs = 0.95 vdd
xmain vin g_main vout pw_main sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* main p-well follows vin while tracking, vss in hold
* 1 um each, about 700 ohm (tt), on the well's junction to the deep n-well (near 33 fF,
* cells/wells.sp estimate) and the switch's own junctions: tens of ps, inside the gap
xmpwt vin g_main pw_main pw_main sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Released after the non-overlap gap, when g_main is low, so the well never moves under a channel.
xmpwh pw_main rel_main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy, half width, both ends on vout
* Its two junctions on vout together match the main switch's one, so the well steps cancel.
xdummy vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* dummy p-well, vcopy in hold and vss while tracking
* 1 um each, as for the main p-well, on a deep n-well junction near 19 fF
xmpdh vcopy g_dummy pw_dummy pw_dummy sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdt pw_dummy rel_dummy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold cap, 5 units of 10 um x 10 um (1.03 pF), top plate on vout
xch1 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch2 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch3 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch4 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch5 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends switch_pair
