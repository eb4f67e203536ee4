* probe table case: top level, hand-written
.subckt tubhold vin vout clk en vdd vss
xgen clk en g_main vdd vss gen
xsw vin vout g_main vss switch
* comment lines and inline comments are ignored
chold vout vss 1p ; estimated wire load
.ends
