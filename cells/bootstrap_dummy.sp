* bootstrap_dummy: copy of the sample, and the boosted gate drive of the dummy
.subckt bootstrap_dummy vin g_main g_copy smp_b hld hld_b rel_main rel_dummy g_dummy vcopy pw_copy bot vdd vss

* copy switch, a scaled main switch in its own switched p-well
* 16 um: vcopy lags vin half as far on a fast full-scale vin edge inside a track. With 8 um
* that lag put the copy switch over the 2.1 V device-pair limit at vdd = 1.98 V. Its channel
* charge lands on C_C, and the copy gate's pull-down below sets how much of it.
xcopy vin g_copy vcopy pw_copy sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* well switches, 1 um (about 700 ohm at tt) on the well's deep n-well junction (near
* 31 fF, cells/wells.sp estimate) and the copy switch's junctions: tens of ps
* xmcwh is a 5 V device: rel_main overshoots vdd by about 50 mV at its rise (2.03 V, extracted
* core and routed clock macro, slow_cold), over the 2.0 V device budget.
xmcwt vin g_copy pw_copy pw_copy sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcwh pw_copy rel_main vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* copy switch gate, g_main through a limiter
* g_copy rises more slowly than g_main, so vcopy keeps up on C_C at track start (on g_main the
* copy switch saw 2.30 V there, extracted, slow_cold). xmcr is a 5 V PMOS with its n-well on
* g_main and its gate on vss, at the least width: its channel and g_copy's wiring are charged
* from C_B1 in every track, and each fF costs beta1 about 0.0005 at slow_cold.
xmcr g_main vss g_copy g_main sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.44 ps=1.44
* The pull-down on smp_b sets how g_copy falls at the sampling instant, and with it how the
* copy switch's charge splits between vin and C_C. With the coupling cap below, 12 um took the
* pedestal variation at fast_hot from 0.60 to 0.40 mV in a copy of an extracted pedestal run
* (0.48 mV as drawn), where 18 um gave 0.29 mV but left beta1 at 0.949.
xmcpd g_copy smp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=1.8 as=2.1 pd=15.6 ps=18.2

* g_copy to g_main coupling, one 8 um x 8 um MIM (0.13 pF), top plate on g_main
* It carries g_main's fast edges onto g_copy, which the limiter alone follows far too slowly.
* 0.1 and 0.2 pF took the copy switch from 2.15 to 2.04 and 2.00 V at a falling edge inside a
* track (schematic, tt). In steady state both plates sit at the same voltage, so it takes no
* charge from C_B1.
xcx g_main g_copy sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* copy cap, 30 units (6.2 pF). The extracted core lost 3% of vcopy in hold with 15 units
* (C_B2's bottom plate, the dummy's p-well and their wiring), and the dummy's charge, which
* follows vcopy, then left 1.3 mV of pedestal variation at fast_hot; with 30 units the largest
* share of the loss there fell from 15.8% to 8.6% (design notes).
xcc1 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc3 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc4 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc5 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc6 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc7 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc8 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc9 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc10 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc11 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc12 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc13 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc14 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc15 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc16 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc17 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc18 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc19 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc20 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc21 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc22 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc23 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc24 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc25 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc26 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc27 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc28 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc29 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc30 vcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* boost cap, 20 units (4.1 pF), bottom plate on vcopy in hold. It sets beta2, the share of
* vcopy that reaches g_dummy, and with it the slope of the dummy's channel charge. With 10
* units the extracted pedestal fell 0.6 mV from 0.1 to 1.7 V at fast_hot; 20 units bring
* that under 0.45 mV at each corner (CI run, extracted core; design notes).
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

* top-plate precharge and gate drive, 5 V PMOS with n-wells on top
* Both sit between top and g_dummy, which skew by more than vdd at each hld edge (g_dummy is
* kicked below vss by its pull-down as top rises), so neither can be a 1.8 V device.
* xmgd 4 um at l = 0.5 drives g_dummy's 4 um dummy, 2 um middle-node tie and 2 um xmbi;
* xmpc 2 um refills top over the 90 ns track.
xmpc vdd g_dummy top top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.3 as=0.6 pd=2.6 ps=5.2
xmgd g_dummy gp top top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=0.6 as=0.9 pd=5.2 ps=7.8

* gate-drive PMOS control, clocked by hld, 5 V devices
* gp swings a full vdd against g_dummy and bot in every period, and hld's rise lifts it above
* vdd while hld_b's fall pulls g_dummy below vss, so as 1.8 V devices these three reached
* 2.12 V at a hold start (extracted, slow_cold). 1 um for the NMOS: gp carries only the gate
* of xmgd. xmgpp is 2 um because it alone holds gp at vdd, and so xmgd off, while tracking; at
* ss and -40 C with 1.62 V of Vgs a 1 um 5 V PMOS left gp so loosely held that the thd bench's
* operating point failed.
xmgpp gp hld vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.3 as=0.6 pd=2.6 ps=5.2
xmgpn gp g_dummy bot bot sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmgpk gp hld bot bot sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* bottom plate, from vcopy in hold
* xmbi 2 um, about 350 ohm (tt), near 1.4 ns on the 4.1 pF plate (0.7 ns when C_B2 was 10
* units); xmbn 1 um empties it
* early in the track phase
* xmbn waits for rel_dummy, after g_dummy is low. On hld_b it pulled bot down while xmbi
* was still on and drained vcopy, by 58 mV in a disable in mid-hold (stress, tt). It is a 5 V
* device because rel_dummy overshoots vdd as rel_main does.
xmbi vcopy g_dummy bot bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn bot rel_dummy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* g_dummy pull-down, 5 V device
* 2 um: a fifth of the main pull-down for half its load, as g_dummy's fall sets no
* sampling instant; it only has to be low before trk rises
xmpd g_dummy hld_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
.ends bootstrap_dummy
