* tubhold droop_levels testbench: droop at nine held levels, vin kept at the level and stepped to the far end
.include ../harness.inc

vsup vdd_ip 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 89.8n 200n)
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})

* first period at 0.1 V, then two periods a level: the first holds with vin kept, in the second
* vin moves 10 ns after the falling edge to 1.7 V (levels up to 0.9 V) or 0.1 V (above), as in
* the droop bench, and comes back to the next level at the end of the hold
vsrc vin_src 0 pwl(0 0.1 510n 0.1 511n 1.7 609n 1.7 610n 0.3 910n 0.3 911n 1.7
+ 1009n 1.7 1010n 0.5 1310n 0.5 1311n 1.7 1409n 1.7 1410n 0.7 1710n 0.7 1711n 1.7
+ 1809n 1.7 1810n 0.9 2110n 0.9 2111n 1.7 2209n 1.7 2210n 1.1 2510n 1.1 2511n 0.1
+ 2609n 0.1 2610n 1.3 2910n 1.3 2911n 0.1 3009n 0.1 3010n 1.5 3310n 1.5 3311n 0.1
+ 3409n 0.1 3410n 1.7 3710n 1.7 3711n 0.1)

.save v(clk_src) v(vin_src) v(vout)
.tran 0.5n 3820n

.control
run
write droop_levels.raw v(clk_src) v(vin_src) v(vout)
.endc
.end
