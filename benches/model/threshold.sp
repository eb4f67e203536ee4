* tubhold model fit: threshold of the switches' device at the corner
* The dummy's nfet_01v8 at its drawn size, body on the source as in the switch pair (each p-well
* follows its switch's source), 50 mV across the channel. The gate ramps over the supply in 2 us,
* slowly enough that the gate-drain current stays under 10 nA against tens of uA at threshold.
vd drain 0 0.05
vg gate 0 pwl(0 0 2u {vdd})
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.tran 2n 2u

.control
run
write threshold.raw v(gate) i(vd)
.endc
.end
