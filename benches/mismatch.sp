* tubhold mismatch testbench: pedestal at 0.9 V after one settled period
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vsrc vin_src 0 dc 0.9

.save v(clk_src) v(vin_src) v(vout)
.tran 0.5n 320n

.control
run
write mismatch.raw v(clk_src) v(vin_src) v(vout)
.endc
.end
