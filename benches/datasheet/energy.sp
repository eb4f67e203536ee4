* tubhold energy testbench: supply energy of each period with the thd stimulus
.include ../harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vsrc vin_src 0 sin(0.9 0.8 2.421875meg)

.save v(clk_src) i(vsup)
.tran 0.5n 2420n

.control
run
write energy.raw v(clk_src) i(vsup)
.endc
.end
