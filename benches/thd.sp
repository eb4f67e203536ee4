* tubhold thd testbench: 1.6 Vpp sine at 31/64 of fs, 2 warm-up periods and 64 held samples
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vsrc vin_src 0 sin(0.9 0.8 2.421875meg)

.save v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.tran 0.5n 13220n

.control
run
write thd.raw v(clk_src) v(vin_src) v(vout) v(xdut.xcore.g_main) v(xdut.xcore.vcopy)
.endc
.end
