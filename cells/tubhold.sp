* tubhold: top level, with the wiring and well estimates that extraction can't give
.subckt tubhold vin vout clk en vdd vss

xclk clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd vss clock_phases
xcore vin vout trk trk_b smp smp_b hld hld_b rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd vss core

* wires between clock_phases and the core (estimate, until clock_phases is drawn)
cw_trk trk vss 5f
cw_trkb trk_b vss 5f
cw_hld hld vss 5f
cw_hldb hld_b vss 5f
cw_smpb smp_b vss 5f
cw_smp smp vss 5f
cw_relmain rel_main vss 5f
cw_reldummy rel_dummy vss 5f

* isolated p-wells to their deep n-well on vdd (estimate of drawn well areas in m2 and m)
* Capacitance is the kit's pw-dnw junction at zero bias, as a plain capacitor that follows
* the corner through sw_pw_dnw_cj. Conduction uses the kit's saturation currents on a
* level-1 diode with no capacitance of its own. The kit's pw2dn diode, and a level-1 diode
* carrying the junction capacitance, both stop ngspice with "timestep too small" (the
* second at slow_cold during the supply ramp).
.param area_main=48e-12 perim_main=38e-6 area_dummy=27e-12 perim_dummy=24e-6
+ area_copy=30e-12 perim_copy=26e-6 area_bmain=24e-12 perim_bmain=22e-6
+ area_bdummy=18e-12 perim_bdummy=20e-6
* sidewall capacitance per metre, the kit card's cjsw (the same at every corner)
.param cjsw_pw_dnw=3.743e-10
cpw_main pw_main vdd {sw_pw_dnw_cj*area_main+cjsw_pw_dnw*perim_main}
cpw_dummy pw_dummy vdd {sw_pw_dnw_cj*area_dummy+cjsw_pw_dnw*perim_dummy}
cpw_copy pw_copy vdd {sw_pw_dnw_cj*area_copy+cjsw_pw_dnw*perim_copy}
cpw_bmain bot_main vdd {sw_pw_dnw_cj*area_bmain+cjsw_pw_dnw*perim_bmain}
cpw_bdummy bot_dummy vdd {sw_pw_dnw_cj*area_bdummy+cjsw_pw_dnw*perim_bdummy}
.model pw_dnw d level=1 cj=0 cjsw=0 js=1.4693e-5 jsw=7.41e-12 n=1.0791
dpw_main pw_main vdd pw_dnw area={area_main} pj={perim_main}
dpw_dummy pw_dummy vdd pw_dnw area={area_dummy} pj={perim_dummy}
dpw_copy pw_copy vdd pw_dnw area={area_copy} pj={perim_copy}
dpw_bmain bot_main vdd pw_dnw area={area_bmain} pj={perim_bmain}
dpw_bdummy bot_dummy vdd pw_dnw area={area_bdummy} pj={perim_bdummy}
.ends tubhold
