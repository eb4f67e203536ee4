* bootstrap_main: boosted gate drive for the main and copy switches
.subckt bootstrap_main vin trk trk_b smp smp_b rel g_main bot vdd vss

* boost cap, 15 units of 10 um x 10 um (3.1 pF) for beta1 near 0.97 against about 100 fF on g_main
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

* top-plate precharge, n-well on top; 2 um refills the cap in well under the 110 ns hold
xmpc vdd g_main top top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5

* gate drive, top plate to g_main, n-well on top
* While g_main is pulled down it drags top, and the floating bottom plate, down with it.
* 4 um, up from the first 2 um, in the attempt that took the generators' worst pair to
* 2.33 V (device stress attempts in the design notes).
xmgd g_main gp top top sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.0 as=4.0 pd=17 ps=17

* gate-drive PMOS control
* In hold gp sits at vdd. While tracking it follows the bottom plate, so the PMOS sees exactly vdd.
* 2 um PMOS, about twice the NMOS side below, as it carries about half the current per um
xmgpp gp smp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: gp carries only the gates of xmgd and xmgb
xmgpn gp g_bi bot bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick-start, pulls gp to the empty bottom plate before g_main has risen; 1 um as xmgpn
xmgpk gp smp bot bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom-plate input device, on its own gate g_bi
* g_bi carries almost no load, so it falls well before g_main and the bottom plate
* is cut from vin before anything pulls on it. Otherwise the turn-off current of
* the generator flows out of vin through the 100 ohm source just before the sample.
* Its drive must keep up with g_main at track start, or g_main empties the floating
* plates and drags bot below vss. 4 um is about 170 ohm with vdd of overdrive (tt), a
* time constant near 0.5 ns on the 3.1 pF plate.
* xmgb, 1 um: g_bi carries only xmbi's gate. xmgbd, 3 um: takes g_bi low ahead of g_main;
* at 6 um its gate kicked g_bi to -0.45 V (device stress attempts in the design notes).
xmbi vin g_bi bot bot sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgb g_bi trk_b g_main top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmgbd g_bi trk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7

* bottom-plate kick-start, ties bot to vin while g_main rises and lets go before it falls
* The stack conducts only while both trk and smp are high. smp is late at the start of
* track, so bot is not lifted before the gate drive starts, and trk is early at its end.
* It passes only up to vdd - Vth, so xmbi finishes the job at the top of the range.
* 2 um each: at 1 um it had 2.36 V gate to body (device stress attempts, design notes).
xmbk1 vin smp kick bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbk2 kick trk bot bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate pull-down, after the gap (and while disabled)
* 1 um, about 700 ohm (tt): empties the 3.1 pF plate in a few ns of the 110 ns hold
xmbn bot rel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* g_main pull-down, 5 V device since its drain reaches vdd + vin
* Saturated at Vgs = vdd, so g_main falls as a current-limited ramp. Its clock smp_b
* rises a few hundred ps after trk_b, once g_bi is low. 10 um makes g_main fall fast
* enough for a sampling-instant spread near 18 ps at tt on the schematic; 4 um gave 37 ps
* (design notes). The extracted core gives 35 ps at tt, over its budget (signoff/pending).
xmpd g_main smp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5.0 as=5.0 pd=21 ps=21
.ends bootstrap_main
