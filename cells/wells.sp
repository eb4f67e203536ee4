* wells: estimate of the junctions of the core's isolated p-wells to their deep n-well on vdd,
* the part that extraction leaves out
.subckt wells pw_main pw_dummy pw_copy bot_main bot_dummy vdd

* isolated p-wells to their deep n-well on vdd. Extraction gives each p-well only a linear
* area capacitance of 120 aF/um2 and no diode, so the junction is completed here from the
* drawn well areas (m2) and perimeters (m), measured on the holes of the deep n-wells in
* build/gds/core.gds (make layout checks them with layout/wells.py): the zero-bias area
* capacitance less what extraction already holds, plus the sidewall term, as plain
* capacitors that follow the corner through sw_pw_dnw_cj.
* Conduction uses the kit's saturation currents on a level-1 diode with no capacitance of
* its own, over the full area. The kit's pw2dn diode, and a level-1 diode carrying the
* junction capacitance, both stop ngspice with "timestep too small" (the second at
* slow_cold during the supply ramp).
.param area_main=57.40e-12 perim_main=33.99e-6 area_dummy=29.97e-12 perim_dummy=22.19e-6
+ area_copy=50.89e-12 perim_copy=31.19e-6 area_bmain=46.07e-12 perim_bmain=31.85e-6
+ area_bdummy=44.25e-12 perim_bdummy=28.44e-6
* area capacitance per square metre that extraction puts on each p-well
.param cext_pw=1.2e-4
* sidewall capacitance per metre, the kit card's cjsw (the same at every corner)
.param cjsw_pw_dnw=3.743e-10
cpw_main pw_main vdd {(sw_pw_dnw_cj-cext_pw)*area_main+cjsw_pw_dnw*perim_main}
cpw_dummy pw_dummy vdd {(sw_pw_dnw_cj-cext_pw)*area_dummy+cjsw_pw_dnw*perim_dummy}
cpw_copy pw_copy vdd {(sw_pw_dnw_cj-cext_pw)*area_copy+cjsw_pw_dnw*perim_copy}
cpw_bmain bot_main vdd {(sw_pw_dnw_cj-cext_pw)*area_bmain+cjsw_pw_dnw*perim_bmain}
cpw_bdummy bot_dummy vdd {(sw_pw_dnw_cj-cext_pw)*area_bdummy+cjsw_pw_dnw*perim_bdummy}
.model pw_dnw d level=1 cj=0 cjsw=0 js=1.4693e-5 jsw=7.41e-12 n=1.0791
dpw_main pw_main vdd pw_dnw area={area_main} pj={perim_main}
dpw_dummy pw_dummy vdd pw_dnw area={area_dummy} pj={perim_dummy}
dpw_copy pw_copy vdd pw_dnw area={area_copy} pj={perim_copy}
dpw_bmain bot_main vdd pw_dnw area={area_bmain} pj={perim_bmain}
dpw_bdummy bot_dummy vdd pw_dnw area={area_bdummy} pj={perim_bdummy}
.ends wells
