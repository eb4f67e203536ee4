* tubhold droop testbench: full-scale input step during hold, after the reference sample
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* Held at 0.1 V then 1.7 V. vin moves to the other end 10 ns after each falling
* edge, so the 8 ns reference is taken first and the 100 ns change sees vin coupling too.
vsrc vin_src 0 pwl(0 0.1 110n 0.1 111n 1.7 310n 1.7 311n 0.1)

.save v(clk_src) v(vin_src) v(vout)
.tran 0.5n 420n

.control
run
write droop.raw v(clk_src) v(vin_src) v(vout)
.endc
.end
