* bootstrap_main: boosted gate drive for the main pair and, through its limiter, the copy switch
.subckt bootstrap_main vin trk trk_b smp smp_b g_main bot vdd vss

* boost cap, 24 units of 10 um x 10 um (4.9 pF)
* beta1 must stay at 0.95 or more at slow_cold (core_alone bench). Everything on g_main and
* g_copy is charged from it in every track: with the 16 um copy switch, its 12 um gate pull-down
* and the 6 um gate drive, 21 units gave 0.949 and 24 units give 0.954.
xcb1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb4 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb5 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb6 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb7 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb8 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb9 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb10 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb11 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb12 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb13 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb14 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb15 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb16 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb17 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb18 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb19 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb20 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb21 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb22 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb23 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb24 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* top-plate precharge, 5 V, n-well on top
* Its gate is g_main and its source the top plate, so every skew between them at track start
* (top lifted ahead of g_main, 2.56 V as a 1.8 V device) falls on a thick-oxide device.
* 2 um: 1 um refills the cap too slowly in hold and 4 um leaks more of it to vdd at track
* start, and either lowered beta1 (design notes).
xmpc vdd g_main top top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5

* gate drive, top plate to g_main, 5 V, n-well on top
* 6 um: g_main follows the top plate down on a fast falling vin edge with less lag than at
* 4 um. At 8 um its gate carried gp's rise at hold start onto g_main and g_bi, and 3 um
* lowered beta1 (device stress attempts in the design notes).
xmgd g_main gp top top sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.0 as=3.0 pd=13 ps=13

* gate-drive PMOS control
* gp is pulled up while trk or smp is low and pulled to the bottom plate while both are high.
* trk falls first at hold start, so gp is at vdd, and the gate drive off, before g_main falls.
* xmgps holds gp at vdd from trk's rise to smp's, where 2 um keeps the kick of the trk edge
* small; xmgpp, 1 um, lifts gp in the 0.5 ns between trk and smp_b at hold start.
xmgpp gp trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgps gp smp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack to the bottom plate, 1 um each: gp carries only the gates of xmgd and xmgb
xmgpk gp smp gpk bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgpt gpk trk bot bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom-plate input device, on its own gate g_bi
* g_bi carries almost no load, so it falls well before g_main and the bottom plate
* is cut from vin before anything pulls on it. Otherwise the turn-off current of
* the generator flows out of vin through the 100 ohm source just before the sample.
* Its drive must keep up with g_main at track start, or g_main empties the floating
* plates and drags bot below vss. 4 um is about 170 ohm with vdd of overdrive (tt), a
* time constant near 0.6 ns on the 3.7 pF plate.
* xmgb, 1 um: g_bi carries only xmbi's gate. xmgbd, 1 um: its gate edges kick g_bi, to
* -0.45 V at 6 um and 2.2 V at hold start at 2 um (device stress attempts in the design notes).
* xmgb stays 0.5 um long although it drains the top plate at high inputs before smp_b
* rises. At 1 and 2 um g_bi followed gp's rise further at hold start, 2.12 and 2.15 V on xmbi.
xmbi vin g_bi bot bot sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgb g_bi gp top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmgbd g_bi trk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* bottom-plate kick-start, ties bot to vin while g_main rises and lets go before it falls
* The stack conducts only while both trk and smp are high. smp is late at the start of
* track, so bot is not lifted before the gate drive starts, and trk is early at its end.
* It passes only up to vdd - Vth, so xmbi finishes the job at the top of the range.
* 2 um each: at 1 um it had 2.36 V gate to body (device stress attempts, design notes).
xmbk1 vin trk kick bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbk2 kick smp bot bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate pull-down, from the sampling instant (and while disabled)
* smp_b rises after g_bi has cut the plate from vin, so the pull-down draws nothing from vin.
* It holds bot at vss while g_main falls, where the floating plate was kicked to -0.28 V by
* g_main's edge through the top plate. 2 um is about 350 ohm (tt).
xmbn bot smp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* g_main pull-down, 5 V device since its drain reaches vdd + vin
* Saturated at Vgs = vdd, so g_main falls as a current-limited ramp. Its clock smp_b
* rises a few hundred ps after trk_b, once g_bi is low. 10 um makes g_main fall fast
* enough for a sampling-instant spread near 18 ps at tt on the schematic; 4 um gave 37 ps
* (design notes). The extracted core gives 35 ps at tt, over its budget (signoff/pending).
xmpd g_main smp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5.0 as=5.0 pd=21 ps=21
.ends bootstrap_main
