* tubhold pedestal testbench: nine DC levels, 0.1 to 1.7 V
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* first period settles at 0.9 V, then one level a period
vsrc vin_src 0 pwl(0 0.9
+ 150n 0.9 151n 0.1  350n 0.1 351n 0.3  550n 0.3 551n 0.5
+ 750n 0.5 751n 0.7  950n 0.7 951n 0.9  1150n 0.9 1151n 1.1
+ 1350n 1.1 1351n 1.3  1550n 1.3 1551n 1.5  1750n 1.5 1751n 1.7)

* Ron of the main pair: 100 uA out of vout from 50 to 72 ns of each period, in track and
* 28 ns (about 90 time constants) before the sampling edge
iron vout 0 pulse(0 100u 50n 200p 200p 21.8n 200n)

.save v(clk_src) v(vin_src) v(vin) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy) v(xdut.xcore.mid)
.tran 0.5n 1920n

.control
run
write pedestal.raw v(clk_src) v(vin_src) v(vin) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy) v(xdut.xcore.mid)
.endc
.end
