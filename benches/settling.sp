* tubhold settling testbench: full-scale steps up and down between held samples
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* held at 0.1 V, track starts on 1.7 V, then back down
vsrc vin_src 0 pwl(0 0.1 150n 0.1 151n 1.7 350n 1.7 351n 0.1)

.save v(clk_src) v(vin_src) v(vout)
.tran 0.5n 520n

.control
run
write settling.raw v(clk_src) v(vin_src) v(vout)
.endc
.end
