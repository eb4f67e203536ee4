* probe table case: blocks, hand-written

.subckt gen clk en gate vdd vss
xbuf clk vss vss vdd vdd clk_b kit_buf
XMN gate clk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmp gate en
+ vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
xcb gate boost sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends gen

.subckt switch a b gate vss
xmain a gate b pw sky130_fd_pr__nfet_01v8 w = {10 * 1} l=0.15
xtie pw vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
