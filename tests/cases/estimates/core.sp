* hand-written case: a core of one block
.subckt core vin vout
+ vdd vss
xbm vin g_main mid vss   block
.ends core
