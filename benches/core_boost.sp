* tubhold core testbench: boost ratio and pedestal at the bottom, middle and top of the range
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* first period settles at 0.9 V, then one level a period
vsrc vin_src 0 pwl(0 0.9 150n 0.9 151n 0.1 350n 0.1 351n 0.9 550n 0.9 551n 1.7)

.save v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.tran 0.5n 720n

.control
run
write core_boost.raw v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.endc
.end
