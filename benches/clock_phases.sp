* clock_phases block testbench

.include ../cells/clock_phases.sp
.option reltol=1e-4

* supplies
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clk at 5 MHz, high 90 ns
vclk clk_src 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 89.8n 200n)
xclkdrv clk_src 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_2

* en rises in mid-hold (150 ns) and mid-track (1050 ns), falls in mid-track (850 ns) and mid-hold (1750 ns)
ven en_src 0 pulse(0 {vdd} 149.9n 0.2n 0.2n 699.8n 900n)
xendrv en_src 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__clkbuf_2

xdut clk en trk trk_b smp smp_b hld hld_b rel_main rel_dummy vdd 0 clock_phases

* output loads
ctrk trk 0 150f
ctrkb trk_b 0 150f
chld hld 0 150f
chldb hld_b 0 150f
csmpb smp_b 0 40f
csmp smp 0 10f
crelmain rel_main 0 20f
creldummy rel_dummy 0 10f

.control
set num_threads=1
save vdd clk en trk trk_b hld hld_b vdut#branch
tran 100p 1850n 0 500p

let vsupply = v(vdd)[0]
let vhalf = 0.5 * vsupply
let vlow = 0.1 * vsupply
let vhigh = 0.9 * vsupply

* en low must clear both phases within 3 ns, and a release must start a track
* within 5 ns of the next rising clk edge
let delay_off = 3e-9
let delay_start = 5e-9

* A measure that finds nothing keeps its old value, so every name starts at a
* sentinel and is checked after the run.
set figure_measures = ( t_clk_r3 t_clk_r5 t_clk_f3 idd t_trk_fall t_hld_rise t_hld_fall t_trk_rise t_trkb_rise t_trkb_fall t_hldb_fall t_hldb_rise e_trk_f e_trk_r e_trkb_f e_trkb_r e_hld_f e_hld_r e_hldb_f e_hldb_r )
set en_measures = ( t_clk_r2 t_clk_r7 t_en_r1 t_en_f1 t_en_r2 t_en_f2 a_clk a_pre_trk a_pre_hld a_trk_start a_trk_end a_hld_start b_trk b_trk_off b_idle_trk b_idle_hld c_clk c_trk_start d_hld d_hld_off d_idle_trk d_idle_hld )
foreach name $figure_measures $en_measures
  let $name = -1e30
end

* clock and enable edges at the block inputs
meas tran t_clk_r2 when v(clk)=$&vhalf rise=2
meas tran t_clk_r3 when v(clk)=$&vhalf rise=3
meas tran t_clk_r5 when v(clk)=$&vhalf rise=5
meas tran t_clk_f3 when v(clk)=$&vhalf fall=3
meas tran t_clk_r7 when v(clk)=$&vhalf rise=7
meas tran t_en_r1 when v(en)=$&vhalf rise=1
meas tran t_en_f1 when v(en)=$&vhalf fall=1
meas tran t_en_r2 when v(en)=$&vhalf rise=2
meas tran t_en_f2 when v(en)=$&vhalf fall=2

* power over two whole periods of steady running
meas tran idd avg i(vdut) from=$&t_clk_r3 to=$&t_clk_r5

* gaps and skews, falling clk edge at 500 ns, rising at 610 ns
meas tran t_trk_fall when v(trk)=$&vhalf fall=1 from=450n
meas tran t_hld_rise when v(hld)=$&vhalf rise=1 from=450n
meas tran t_trkb_rise when v(trk_b)=$&vhalf rise=1 from=450n
meas tran t_hldb_fall when v(hld_b)=$&vhalf fall=1 from=450n
meas tran t_hld_fall when v(hld)=$&vhalf fall=1 from=550n
meas tran t_trk_rise when v(trk)=$&vhalf rise=1 from=550n
meas tran t_hldb_rise when v(hld_b)=$&vhalf rise=1 from=550n
meas tran t_trkb_fall when v(trk_b)=$&vhalf fall=1 from=550n

* output edges, 10 to 90 %
meas tran e_trk_f trig v(trk) val=$&vhigh fall=1 td=450n targ v(trk) val=$&vlow fall=1 td=450n
meas tran e_trkb_r trig v(trk_b) val=$&vlow rise=1 td=450n targ v(trk_b) val=$&vhigh rise=1 td=450n
meas tran e_hld_r trig v(hld) val=$&vlow rise=1 td=450n targ v(hld) val=$&vhigh rise=1 td=450n
meas tran e_hldb_f trig v(hld_b) val=$&vhigh fall=1 td=450n targ v(hld_b) val=$&vlow fall=1 td=450n
meas tran e_hld_f trig v(hld) val=$&vhigh fall=1 td=550n targ v(hld) val=$&vlow fall=1 td=550n
meas tran e_hldb_r trig v(hld_b) val=$&vlow rise=1 td=550n targ v(hld_b) val=$&vhigh rise=1 td=550n
meas tran e_trk_r trig v(trk) val=$&vlow rise=1 td=550n targ v(trk) val=$&vhigh rise=1 td=550n
meas tran e_trkb_f trig v(trk_b) val=$&vhigh fall=1 td=550n targ v(trk_b) val=$&vlow fall=1 td=550n

* en rising in mid-hold
meas tran a_clk find v(clk) at=$&t_en_r1
meas tran a_pre_trk max v(trk) from=0 to=$&t_clk_r2
meas tran a_pre_hld max v(hld) from=0 to=$&t_clk_r2
meas tran a_trk_start when v(trk)=$&vhalf rise=1
meas tran a_trk_end when v(trk)=$&vhalf fall=1
meas tran a_hld_start when v(hld)=$&vhalf rise=1

* en falling in mid-track, then rising in mid-track
let b_settled = t_en_f1 + delay_off
meas tran b_trk find v(trk) at=$&t_en_f1
meas tran b_trk_off when v(trk)=$&vhalf fall=1 from=$&t_en_f1
meas tran b_idle_trk max v(trk) from=$&b_settled to=$&t_clk_r7
meas tran b_idle_hld max v(hld) from=$&t_en_f1 to=$&t_clk_r7
meas tran c_clk find v(clk) at=$&t_en_r2
meas tran c_trk_start when v(trk)=$&vhalf rise=1 from=$&t_en_r2

* en falling in mid-hold
let d_settled = t_en_f2 + delay_off
meas tran d_hld find v(hld) at=$&t_en_f2
meas tran d_hld_off when v(hld)=$&vhalf fall=1 from=$&t_en_f2
meas tran d_idle_trk max v(trk) from=$&d_settled to=1850n
meas tran d_idle_hld max v(hld) from=$&d_settled to=1850n

* measures that found nothing
let figures_ran = 1
let en_ran = 1
foreach name $figure_measures
  if $name lt -1e29
    echo "error: measure $name found nothing"
    let figures_ran = 0
  end
end
foreach name $en_measures
  if $name lt -1e29
    echo "error: measure $name found nothing"
    let en_ran = 0
  end
end

* en behaviour
let en_ok = 0
if en_ran
  let a_ok = a_clk lt vlow and a_pre_trk lt vlow and a_pre_hld lt vlow and a_trk_start gt t_clk_r2 and a_trk_start lt t_clk_r2 + delay_start and a_hld_start gt a_trk_end
  let b_ok = b_trk gt vhigh and b_trk_off lt t_en_f1 + delay_off and b_idle_trk lt vlow and b_idle_hld lt vlow
  let c_ok = c_clk gt vhigh and c_trk_start gt t_clk_r7 and c_trk_start lt t_clk_r7 + delay_start
  let d_ok = d_hld gt vhigh and d_hld_off lt t_en_f2 + delay_off and d_idle_trk lt vlow and d_idle_hld lt vlow
  let en_ok = a_ok and b_ok and c_ok and d_ok
end

* figures
if figures_ran
  let gap_fall_ns = (t_hld_rise - t_trk_fall) * 1e9
  let gap_rise_ns = (t_trk_rise - t_hld_fall) * 1e9
  let hld_delay_ns = (t_hld_rise - t_clk_f3) * 1e9
  let trk_skews = vector(2)
  let trk_skews[0] = abs(t_trkb_rise - t_trk_fall)
  let trk_skews[1] = abs(t_trkb_fall - t_trk_rise)
  let hld_skews = vector(2)
  let hld_skews[0] = abs(t_hldb_fall - t_hld_rise)
  let hld_skews[1] = abs(t_hldb_rise - t_hld_fall)
  let edges = vector(8)
  let edges[0] = e_trk_f
  let edges[1] = e_trk_r
  let edges[2] = e_trkb_f
  let edges[3] = e_trkb_r
  let edges[4] = e_hld_f
  let edges[5] = e_hld_r
  let edges[6] = e_hldb_f
  let edges[7] = e_hldb_r
  let skew_trk_ps = vecmax(trk_skews) * 1e12
  let skew_hld_ps = vecmax(hld_skews) * 1e12
  let edge_ps = vecmax(edges) * 1e12
  let power_uw = -idd * vsupply * 1e6
  print gap_fall_ns gap_rise_ns hld_delay_ns skew_trk_ps skew_hld_ps edge_ps power_uw
end
print en_ok

if figures_ran eq 0
  quit 1
end
.endc

.end
