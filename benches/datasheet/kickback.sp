* tubhold kickback testbench: charge drawn from the source at the start of track, nine DC levels
.include ../harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* first period at 0.9 V, then each level for two periods, changed in mid-hold
* The second track of a level starts with vout already at it, so its charge is the IP's own.
vsrc vin_src 0 pwl(0 0.9 150n 0.9 151n 0.1 550n 0.1 551n 0.3 950n 0.3 951n 0.5
+ 1350n 0.5 1351n 0.7 1750n 0.7 1751n 0.9 2150n 0.9 2151n 1.1 2550n 1.1 2551n 1.3
+ 2950n 1.3 2951n 1.5 3350n 1.5 3351n 1.7)

.save v(clk_src) v(vin_src) i(vsrc)
.tran 0.5n 3700n

.control
run
write kickback.raw v(clk_src) v(vin_src) i(vsrc)
.endc
.end
