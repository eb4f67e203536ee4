* tubhold startup testbench: supply ramp with the clock running and the input present
.include harness.inc

* vdd ramps in 1 us. en rises once vdd is at its final value, since the operating
* rules keep en low until vdd is inside 1.62 to 1.98 V.
vsup vdd_ip 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 1050n 0 1050.2n {vdd})

* full-scale input, stepping in mid-hold
vsrc vin_src 0 pwl(0 1.7
+ 1150n 1.7 1151n 0.1  1350n 0.1 1351n 1.54  1550n 1.54 1551n 0.26
+ 1750n 0.26 1751n 1.38  1950n 1.38 1951n 0.42  2150n 0.42 2151n 1.22
+ 2350n 1.22 2351n 0.58  2550n 0.58 2551n 1.06)

.tran 0.5n 2720n

.control
run
write startup.raw
.endc
.end
