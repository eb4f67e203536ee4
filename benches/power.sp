* tubhold power testbench: supply power over 10 periods of the thd stimulus
.include harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vsrc vin_src 0 sin(0.9 0.8 2.421875meg)

.save i(vsup)
.tran 0.5n 2410n

* two warm-up periods, then ten whole periods between rising clk edges
.meas tran isup avg i(vsup) from=410.1n to=2410.1n
.meas tran power_uw param='-isup*vdd*1e6'
.end
