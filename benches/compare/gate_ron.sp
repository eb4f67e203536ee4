* tubhold gate_ron testbench: on-resistance of the transmission gate over 0.1 to 1.7 V, track phase
vsup vdd_gate 0 {vdd}
vtrk trk 0 {vdd}
vtrkb trk_b 0 0

* 1 mV across the gate, swept with its input
vin vin 0 0.9
vacross vout vin 1m
xgate vin vout trk trk_b vdd_gate 0 transmission_gate

.dc vin 0.1 1.7 0.2

.control
run
let ron = 1m/abs(i(vacross))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_low_ohm = ron[0]
let ron_high_ohm = ron[8]
print ron_max_ohm ron_min_ohm ron_low_ohm ron_high_ohm
.endc
.end
