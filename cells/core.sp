* core: the drawn part of tubhold, both generators and the switch pair with its hold cap
.subckt core vin vout trk trk_b smp smp_b hld hld_b rel_main rel_dummy pw_main pw_dummy pw_copy
+ bot_main bot_dummy vdd vss
xbm vin trk trk_b smp smp_b g_main bot_main vdd vss bootstrap_main
xbd vin g_main g_copy smp_b hld hld_b rel_main rel_dummy g_dummy vcopy pw_copy bot_dummy vdd vss bootstrap_dummy
xsw vin vout mid g_main g_dummy vcopy rel_main rel_dummy pw_main pw_dummy vdd vss switch_pair
.ends core
