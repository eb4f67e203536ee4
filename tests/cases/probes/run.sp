* probe table case: a simulated deck as the sign-off command writes it, hand-written
.include libs.tech/models.spice
.include "kit.spice"
.include cells/blocks.sp
.include cells/tubhold.sp
vsup vdd_ip 0 1.8
rsrc vin_src vin 100
xdut vin vout clk_ip en_ip vdd_ip 0 tubhold
.tran 1n 10n
.end
