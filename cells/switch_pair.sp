* switch_pair: series main pair, its middle-node tie, half-width dummy, p-well switches and the hold cap
.subckt switch_pair vin vout mid g_main g_dummy vcopy rel_main rel_dummy pw_main pw_dummy vdd vss

* main pair, one row of 1 um fingers with strips vout, mid, vin, mid, vout ... vout
* 8 um each: about 220 ohm in series at slow_cold, under the 250 ohm that the THD margin allows.
* Junctions as drawn, strips of 0.30 x 1.0 um: 4 on vin, 8 on mid shared by both devices,
* 5 on vout (2 at the row's ends).
xouter vin g_main mid pw_main sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.2 as=1.2 pd=10.4 ps=10.4
xinner mid g_main vout pw_main sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.2 as=1.5 pd=10.4 ps=13.0

* middle node on vcopy in hold, so a vin step meets only nodes that C_C holds
* 2 um in the dummy's p-well, gated by g_dummy: a few hundred ohm on the 0.43 pF of mid,
* about 0.2 ns, settled long before the held sample, and off before trk rises.
xmid vcopy g_dummy mid pw_dummy sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.3 pd=5.2 ps=2.6

* middle-node cap, 2 units (0.41 pF), bottom plate on mid
* The pair's turn-off charge on mid then stays there until the tie restores it from vcopy,
* rather than leaving through the inner device onto vout. It took the constant pedestal at
* fast_hot from -9.2 to -4.6 mV on the extracted core (design notes).
xcm1 vss mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm2 vss mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* main p-well follows vin while tracking, vss in hold
* 1 um each, about 700 ohm (tt), on the well's junction to the deep n-well (near 40 fF,
* cells/wells.sp estimate) and the pair's own junctions: tens of ps, inside the gap
xmpwt vin g_main pw_main pw_main sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Released after the non-overlap gap, when g_main is low, so the well never moves under a channel.
xmpwh pw_main rel_main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy, half the inner device, both ends on vout
* 4 fingers give 5 strips and 8 gate edges on vout, as the inner device has, so the well steps
* cancel. A fifth finger left 1.7 mV of pedestal variation (design notes).
xdummy vout g_dummy vout pw_dummy sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.75 as=0.75 pd=6.5 ps=6.5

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
