* tubhold function testbench: scrambled staircase over 0.1 to 1.7 V
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* 11 levels, each set in mid-hold before its track
vsrc vin_src 0 pwl(0 0.9
+ 150n 0.9 151n 0.26  350n 0.26 351n 1.54  550n 1.54 551n 0.58
+ 750n 0.58 751n 1.7  950n 1.7 951n 0.1  1150n 0.1 1151n 1.22
+ 1350n 1.22 1351n 0.42  1550n 0.42 1551n 1.06  1750n 1.06 1751n 1.38
+ 1950n 1.38 1951n 0.74)

.save v(clk_src) v(vin_src) v(vout)
.tran 0.5n 2120n

.control
run
write function.raw v(clk_src) v(vin_src) v(vout)
.endc
.end
