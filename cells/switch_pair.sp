* switch_pair: series main pair, its middle-node tie, half-width dummy, p-well switches and the hold cap
.subckt switch_pair vin vout mid g_main g_dummy vcopy rel_main rel_dummy pw_main pw_dummy vdd vss

* main pair, one row of 1 um fingers, strips vout mid vin mid vout mid vin mid vin mid vout mid vin mid vout
* Outer 8 um and inner 6 um: about 220 ohm in series at slow_cold, under the 250 ohm that the
* THD margin allows. Only the inner device's charge reaches vout, and at 8 um it put the
* constant pedestal at -9.2 mV at fast_hot against 8 mV (design notes).
* Junctions as drawn, strips of 0.30 x 1.0 um: 4 on vin, 7 on mid, 4 on vout (2 at the row's ends).
xouter vin g_main mid pw_main sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.2 as=1.2 pd=10.4 ps=10.4
xinner mid g_main vout pw_main sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=1.2 pd=7.8 ps=10.4

* middle node on vcopy in hold, so a vin step meets only nodes that C_C holds
* 2 um in the dummy's p-well, gated by g_dummy: a few hundred ohm on about 20 fF of mid,
* settled long before the held sample, and off before trk rises.
xmid vcopy g_dummy mid pw_dummy sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.3 pd=5.2 ps=2.6

* main p-well follows vin while tracking, vss in hold
* 1 um each, about 700 ohm (tt), on the well's junction to the deep n-well (near 40 fF,
* cells/wells.sp estimate) and the pair's own junctions: tens of ps, inside the gap
xmpwt vin g_main pw_main pw_main sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Released after the non-overlap gap, when g_main is low, so the well never moves under a channel.
xmpwh pw_main rel_main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy, half the inner device, both ends on vout
* 3 fingers give 4 strips and 6 gate edges on vout, as the inner device has, so the well steps cancel.
xdummy vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.6 as=0.6 pd=5.2 ps=5.2

* dummy p-well, vcopy in hold and vss while tracking
* 1 um each, as for the main p-well, on a deep n-well junction near 20 fF
xmpdh vcopy g_dummy pw_dummy pw_dummy sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdt pw_dummy rel_dummy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold cap, 5 units of 10 um x 10 um (1.03 pF), top plate on vout
xch1 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch2 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch3 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch4 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch5 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends switch_pair
