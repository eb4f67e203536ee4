* tubhold noise testbench: output noise of the switch pair in track at 0.1, 0.9 and 1.7 V
.include ../../cells/switch_pair.sp
.include ../../cells/wells.sp

* Track held by sources at the levels of a running IP: g_main at vin + beta1 vdd (beta1 of the
* extracted core, pedestal bench, rounded), vcopy at vin, the dummy and the middle-node tie off
* and their well on vss. mid is left free, because in track it follows vin through the outer
* device.
* g_dummy comes from a source, not the dummy generator, because the kit's fully-on
* nfet_g5v0d10v5 pull-down there has negative thermal noise.
.param level=0.9 beta1=0.95

vsup vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc vin_src 0 dc {level} ac 1
rsrc vin_src vin 100

vgmain g_main 0 {level + beta1 * vdd}
vgdummy g_dummy 0 0
vcopy vcopy 0 {level}
vrelmain rel_main 0 0
vreldummy rel_dummy 0 {vdd}
xsw vin vout mid g_main g_dummy vcopy rel_main rel_dummy pw_main pw_dummy vdd_ip 0 switch_pair

* wells of the core; copy well and bottom plates at their track levels
xwells pw_main pw_dummy pw_copy bot_main bot_dummy vdd_ip wells
vpwcopy pw_copy 0 {level}
vbotmain bot_main 0 {level}
vbotdummy bot_dummy 0 0

xcmp vout vref ibias vdd_bench 0 comparator_pair
vref vref 0 0.9
ibias ibias 0 20u

.control
let levels = vector(3) * 0.8 + 0.1
foreach index 0 1 2
  let level = levels[$index]
  alterparam level = $&level
  reset
  op
  let gouter = @m.xsw.xouter.msky130_fd_pr__nfet_01v8[gds]
  let ginner = @m.xsw.xinner.msky130_fd_pr__nfet_01v8[gds]
  let gmid = @m.xsw.xmid.msky130_fd_pr__nfet_01v8[gds]
  let gwell = @m.xsw.xmpwt.msky130_fd_pr__nfet_01v8[gds]
  let gdummy = @m.xsw.xdummy.msky130_fd_pr__nfet_01v8[gds]
  let gtie = @m.xsw.xmpdh.msky130_fd_pr__nfet_01v8[gds]
  let grelmain = @m.xsw.xmpwh.msky130_fd_pr__nfet_01v8[gds]
  let greldummy = @m.xsw.xmpdt.msky130_fd_pr__nfet_01v8[gds]
  echo "channel conductance at $&level V, S: outer $&gouter, inner $&ginner, middle tie $&gmid, main well $&gwell, main release $&grelmain, dummy $&gdummy, dummy tie $&gtie, dummy release $&greldummy"
  noise v(vout) vsrc dec 20 1k 1T
  echo "ngspice's own integral at $&level V, V rms: $&onoise_total"
  setplot previous
  wrdata spectrum_$index onoise_spectrum
end
.endc
.end
