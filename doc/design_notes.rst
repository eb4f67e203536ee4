Design notes
============

Failures met while designing, each with its cause and the fix that went in. Figures are from
single-corner schematic runs at tt (``signoff sim signoff/tubhold.toml BENCH --corner tt``) unless
a note says otherwise.

Kit p-well diode stops the transient
------------------------------------

The estimated p-well to deep n-well junctions were first drawn with the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn``. Every run at 0.9 V and 1.7 V stopped with
"timestep too small" a few ns after the first track edge, and a lone diode driven through
100 ohm by a 1.7 V pulse failed the same way. The kit card is the cause, not the circuit.
tubhold.sp now carries the kit's junction parameters (cj from ``sw_pw_dnw_cj``, so it follows
the corner, with the kit's mj, pb, cjsw, mjsw, php, js and n) on a level-1 diode of our own.
At 1 V reverse bias it gives the same 24.2 fF as the kit card for 48 um2 and 38 um.

Generator turn-off pulls on vin
-------------------------------

The first bootstrap_main followed the textbook circuit: the bottom-plate pull-down and the
g_main pull-down both clocked by trk_b, and the bottom-plate input device gated by g_main. With
ideal phases the vin port dipped by 27 to 76 mV just before the sample, and the pedestal moved
by 15 mV over the range. While g_main ramps down, the input device is still on, so whatever
pulls the bottom plate (the pull-down, or the top plate dragged down through the gate-drive
PMOS) draws its current out of vin through the 100 ohm source. The fix has three parts. The
input device has its own gate g_bi, with almost no load, pulled down by trk_b. The g_main
pull-down is clocked by smp_b, which rises one delay cell later. The bottom-plate pull-down is
clocked by rel_main, after the non-overlap gap. The bottom plate is then floating when g_main
falls and follows the top plate down.

A weak g_main pull-down
-----------------------

With a 2 um / 0.5 um 5 V pull-down, g_main took about 2 ns to fall because it fought the
gate-drive PMOS, which the top plate kept on. It is now 10 um wide.

Floating p-wells while disabled
-------------------------------

The p-well pull-downs were first clocked by hld and trk. With en low both phases are low, so
the main, copy and dummy p-wells floated, and at 0.1 V the main p-well settled at 0.72 V in the
operating point. clock_phases now gives rel_main (hold, or disabled) and rel_dummy (track, or
disabled) from two NAND gates with the released enable.

Gate drive starting against its own pull-down
---------------------------------------------

At the start of track, trk rises one inverter before trk_b falls, and smp_b falls one AND gate
later still. The gate-drive PMOS turned on while the g_main pull-down was still on, drained the
top plate to 1.1 V and dragged the floating bottom plate to -0.84 V, which put 2.86 V across a
1.8 V device in the stress bench at 1.98 V. The dummy generator did the same at the start of
hold, and took the charge back out of vcopy. The gate-drive controls of the main generator now
switch on smp, an inverted smp_b, and those of the dummy generator on hld, now taken after
hld_b. The pedestal variation at tt fell from 4.7 mV to 0.46 mV with this change.

Bottom plate emptied at track start
-----------------------------------

With the weak 5 V PMOS that lifts g_bi, g_main rose faster than g_bi at track start. Until the
input device turned on, g_main drew its charge from the two floating plates in series, which
pulled the bottom plate to -0.52 V (2.2 V across the input device at 1.98 V). g_bi's PMOS is now
2 um wide, g_main's 2 um, and a small kick-start device clocked by trk ties the bottom plate to
vin before g_main rises and lets go before it falls.

Delay cell rejected at ss
-------------------------

``sky130_fd_sc_hd__dlygate4sd3_1`` stops every ss run with a fatal model check on its 0.42 um /
0.5 um hvt PMOS ("Dsub is negative"). clock_phases uses ``clkdlybuf4s50_1`` in the feedback
paths.

Run time
--------

The first function bench used a 20 ps maximum step and took 4 min for 2.1 us. The benches now
give 0.5 ns as the print step, which is also the largest step, and ngspice's own step control
resolves the edges. The function bench takes about 26 s at tt.
