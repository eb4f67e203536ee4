* comparator_pair: the SAR comparator's input pair as the load on vout
.subckt comparator_pair vinp vinn ibias vdd vss

* tail mirror, bias current from the testbench into ibias
* 4 um / 0.5 um: long channel for a mirror that copies the bench's current with little
* change in output voltage; not part of the IP
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 8 um / 0.5 um each, as the tubhold architecture gives the next stage
xmp outn vinp tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn outp vinn tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode loads in place of the latch
* 2 um / 0.5 um: hold the pair's drains about one Vgs above vss; only the pair's gate
* load on vout matters to the IP
xmln outn outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp outp outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator_pair
