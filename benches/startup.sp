* tubhold startup testbench: supply ramp with the clock running and the input present
.include harness.inc

* vin comes up first, in 200 ns with vdd at 0, and vdd ramps in 1 us from 400 ns. en rises
* once vdd is at its final value, since the operating rules keep en low until vdd is inside
* 1.62 to 1.98 V.
* The record starts with every node of the IP at 0 V. With vin already at 1.7 V when vdd is 0,
* the p-wells float, and ngspice's operating point leaves them wherever its transient fallback
* ends (0.25 to 0.50 V at slow_cold), while on silicon their junction leakages hold them within a
* few mV of vss (design notes, Floating p-wells at vdd = 0).
vsup vdd_ip 0 pwl(0 0 400n 0 1.4u {vdd})
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 1450n 0 1450.2n {vdd})

* full-scale input, stepping in mid-hold
vsrc vin_src 0 pwl(0 0 200n 1.7
+ 1550n 1.7 1551n 0.1  1750n 0.1 1751n 1.54  1950n 1.54 1951n 0.26
+ 2150n 0.26 2151n 1.38  2350n 1.38 2351n 0.42  2550n 0.42 2551n 1.22
+ 2750n 1.22 2751n 0.58  2950n 0.58 2951n 1.06)

.tran 0.5n 3120n

.control
run
write startup.raw
.endc
.end
