* tubhold stress testbench: ramp, enable changes, full-scale steps, sine and a 10 us hold
.include harness.inc

* vin comes up in 200 ns with vdd at 0, as in the startup bench, then vdd ramps in 1 us from
* 400 ns with the input present and en low
vsup vdd_ip 0 pwl(0 0 400n 0 1.4u {vdd})

* clock stops low for 10 us after the falling edge at 4100 ns
vclkrun clk_run 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
bclk clk_src 0 v = v(clk_run)*(u(4105n-time)+u(time-14205n))

* en up in mid-track, down in mid-hold with vcopy at 1.7 V, up in mid-hold, down in
* mid-track with vin at 1.7 V, up in mid-hold
* The mid-hold drop comes 25 ns into the hold, so that its first 20 ns end before vin steps.
ven en_src 0 pwl(0 0 1450n 0 1450.2n {vdd} 1925n {vdd} 1925.2n 0 2150n 0 2150.2n {vdd}
+ 2650n {vdd} 2650.2n 0 2750n 0 2750.2n {vdd})

* full-scale steps, two clock periods of the thd sine around its steepest slope,
* then 1.7 V held while vin sits at 0.1 V, then 1 ns full-scale edges inside a track: up and
* down ending 10 ns after the rising clk edge, then up and down 35 ns into the track
vstep vstep 0 pwl(0 0 200n 1.7 1550n 1.7 1551n 0.1 1750n 0.1 1751n 1.7 1950n 1.7 1951n 0.1
+ 2150n 0.1 2151n 1.7 2350n 1.7 2351n 0.1 2550n 0.1 2551n 1.7 2750n 1.7 2751n 0.1
+ 2950n 0.1 2951n 1.7 3150n 1.7 3151n 0.1 3350n 0.1 3351n 1.7)
vtail vtail 0 pwl(0 1.7 4150n 1.7 4151n 0.1 14419n 0.1 14420n 1.7 14619n 1.7 14620n 0.1
+ 14844n 0.1 14845n 1.7 15044n 1.7 15045n 0.1)
bsrc vin_src 0 v = time < 3550n ? v(vstep) : (time < 3950n ? 0.9+0.8*sin(2*pi*2.421875e6*(time-3750n)) : v(vtail))

.tran 0.5n 15200n

.control
run
write stress.raw
.endc
.end
