tubhold datasheet
=================

tubhold is a rail-to-rail track-and-hold in SKY130 at 1.8 V, the sampling front end of a
10-bit SAR ADC at 5 MS/s. It samples vin onto a 1 pF MIM hold capacitor (C_H) through a
series pair of 8 um thin-oxide NMOS devices (outer from vin to the middle node mid, inner from
mid to vout) whose shared gate is boosted to VDD + vin while tracking, so the switch's
on-resistance does not follow the signal. A half-width dummy (4 um, half the inner device) on
the hold node is driven by a second bootstrap generator whose input is a copy of the sample
held on its own capacitor (C_C). The dummy's gate then swings by the same VDD + vin as the main
gate, and the dummy takes back the pair's channel charge and gate feedthrough at every input
level. The same dummy gate closes a 2 um switch that ties mid to the copy in hold, and mid
carries 0.41 pF of its own. A vin step in hold then meets only held nodes and reaches vout
through about 0.06 fF of drawn capacitance. This is the clock-boost, input-tracking switch
with its dummy of Tanno et al., "Low-Voltage, Low-Distortion and Rail-to-Rail CMOS Sample and
Hold Circuit" (section 2), carried to a 2.1 V device rule with switched p-wells.

Block diagram
-------------

::

    clk --+    +--------------+ trk_b, smp, smp_b  +----------------+  g_main
    en  --+--->| clock_phases |------------------->| bootstrap_main |----------+---------------+
               |  (hd cells)  | rel_main           +----------------+          |               |
               +--------------+                            ^ vin               | copy gate     v
                  |  |  hld, hld_b, rel_main    +-----------------+            |   +------------------------+       +-----------------+
                  |  +------------------------->| bootstrap_dummy |<-----------+   | switch_pair            | vout  | comparator_pair |
                  |                            |  copy cap C_C   |--------------->|  main pair vin->vout   |------>|  (bench load)   |
                  |      rel_main, rel_dummy   |  boost cap C_B2 | g_dummy, vcopy |  dummy W/2 on vout     |       +-----------------+
                  +--------------------------->+-----------------+                |  C_H, mid cap and tie  |
                                                       ^ vin                      +------------------------+

clock_phases makes the non-overlapping phases from clk with kit standard cells. The core
(bootstrap_main, bootstrap_dummy and switch_pair) is drawn by ``layout/core.py``:

.. image:: core.png
   :width: 100%

From the left are the main generator with its boost capacitor C_B1 (24 units) above it, the
switch block and the dummy generator, with the copy switch's gate drive and its 8 um x 8 um
coupling cap to g_main at its left edge, then C_C and its boost capacitor C_B2. The switch block holds three
rows of 1 um fingers, each in its own hole of one deep n-well: the main pair, the dummy and
the copy switch. The pair's row runs vout, mid, vin, mid, vout and so on, so every vin strip
faces mid and none faces vout. The middle-node tie sits in the dummy's hole beside the
dummy's well switches. C_H (five units) stands above the rows and the middle-node cap (two
units) beside it on the right, in one merged dummy ring. The picture is drawn by
``make picture`` from the GDS built for the CI run's tree (2026-12-26).

clock_phases is placed and routed by the stock OpenROAD flow from ``rtl/clock_phases.sv``
(``make flow``), with the 91 kit cells of ``cells/clock_phases.sp`` kept as they are, on a die of
60 um by 60 um:

.. image:: clock_phases.png
   :width: 50%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - vin
     - input
     - 0.1 to 1.7 V
     - analog input, driven from 100 ohm
   * - vout
     - output
     - 0.1 to 1.7 V
     - hold node, loaded by the comparator input pair
   * - clk
     - input
     - CMOS
     - 5 MHz, high for 90 ns (track) and low for 110 ns (hold)
   * - en
     - input
     - CMOS
     - high runs, released at a rising clk edge; low stops the phases and holds every p-well at vss
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - 0 V
     -

A sample is taken at the falling clk edge. The switch opens 1.73 ns after the 50% point of
that edge at tt (1.36 ns at fast_hot, 2.92 ns at slow_cold; pedestal bench, CI run of
2026-12-26), and vout is read 8 ns after it, once the dummy has settled.

Operating rules
---------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - en stays low until vdd is within 1.62 to 1.98 V (the chip's power-on reset drives it)
     - a p-well that follows vin must never sit more than 0.3 V above its deep n-well, which is on vdd
   * - vin may be present while vdd ramps, but only with en low
     - the same
   * - clk stays low for at most 10 us while en is high
     - vout and vcopy leak apart in a long hold, and the dummy's gate-to-drain voltage grows with that difference
   * - vin stays within 0.1 to 1.7 V while en is high
     - the specified range

Results
-------

The table gives the specification's rows as ``signoff run signoff/tubhold.toml`` made them in
``.ci/run`` on a fresh clone on 2026-12-26. Transistor figures come from the extracted core
and the routed clock macro as extracted, with the p-well junction estimates; the model rows
from the behavioural model fitted in the same run at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - View
     - Status
   * - Function error
     - 20 mV max
     - 4.67 mV
     - 3.28 mV
     - 6.67 mV
     - extracted
     - met
   * - THD, 1.6 Vpp at 2.42 MHz, 64 samples
     - -62 dB max
     - -74.0 dB
     - -66.2 dB
     - -75.3 dB
     - extracted
     - met
   * - Pedestal variation, 0.1 to 1.7 V
     - 0.8 mV max
     - 0.380 mV
     - 0.413 mV
     - 0.479 mV
     - extracted
     - met
   * - Pedestal mismatch sigma, 30 samples
     - 0.3 mV max
     - 0.060 mV
     -
     -
     - extracted
     - met
   * - Settling error 80 ns into the track, full-scale step in the hold before (a step ending later, inside the track, was not run)
     - 0.8 mV max
     - 0.0021 mV
     - 0.0032 mV
     - 0.0112 mV
     - extracted
     - met
   * - Droop over 100 ns of hold, full-scale vin step in hold
     - 0.4 mV max
     - 0.121 mV
     - 0.094 mV
     - 0.143 mV
     - extracted
     - met
   * - Largest 1.8 V device pair at 1.98 V, 1 ns vin edges inside a track included
     - 2.1 V max
     - 2.21 V
     - 2.21 V
     - 2.21 V
     - extracted
     - not met
   * - The same on the core's schematic with the drawn wiring
     - 2.1 V max
     - 2.21 V
     - 2.21 V
     - 2.21 V
     - schematic core, extracted macro
     - not met
   * - Power
     - 60 uW max
     - 17.7 uW
     -
     -
     - extracted
     - met
   * - Start-up
     - 2 cycles max
     - 1
     - 1
     - 1
     - extracted
     - met
   * - Model pedestal against the transistors
     - 0.2 mV max
     - 0.091 mV
     - 0.075 mV
     - 0.177 mV
     - model and extracted
     - met

THD at the stretch limit of -70 dB is met at tt. The droop is met because the series pair
leaves 0.062 fF from vin to vout in the drawn core (the single switch had 3.0 fF), which the
project row hold_isolation holds to 0.1 fF. The stress sequence ends with 1 ns full-scale vin
edges inside a track. The stress row is met by the core's three blocks (2.089 V at most, in
bootstrap_main at fast_hot, extracted, and 2.076 V at most on the core's schematic with the
drawn wiring, signoff/schematic.toml) and missed only by the kit cells of the clock block,
2.205 to 2.215 V, which the design notes show out of reach with the kit's standard cells; it is on the
pending list. The generators' turn-off order, chosen for that row, costs THD at slow_cold,
where g_main drifts before its fall at the top of the range. The clock logic's
bench, its reset test and the flow are in their own section below, and the README gives the
project's own p-well rows.

The pedestal against the input at the three corners comes from ``signoff sim
signoff/tubhold.toml pedestal --corner CORNER``, run once per corner by ``make plots`` on
2026-12-26 (extracted core and routed macro). It gives variations of 0.380, 0.413 and 0.479 mV
and constant pedestals of -4.51, -3.06 and -6.41 mV at tt, slow_cold and fast_hot, as CI did.
The bow at slow_cold is the drift of g_main before its fall, and the slope at fast_hot is what
the copy switch's charge and its gate's coupling cap leave (design notes, Input edges inside a
track).

.. image:: pedestal.png

The held-sample spectrum of the thd bench at tt (extracted, 64 samples, the CI run's stimulus
run again by ``make plots``) stands beside the model's 1024-sample spectrum at bin 495 of 1024
(2.417 MHz, ``make model-spectrum``). 2.421875 MHz is bin 496 of 1024, which repeats every 64
samples, so the model's record uses the next odd bin. The thd bench of ``make plots``
(2026-12-26, extracted) gives -74.0 dB at tt, and the model's record -77.6 dB. The model is
3.6 dB optimistic there, as its sampling spread in the main run is 24 ps against the
transistors' 36 ps.

.. image:: spectrum.png

Behavioural model
-----------------

``model/tubhold.sv`` is a real-number SystemVerilog model with the IP's ports, whose phases
come from ``rtl/clock_phases.sv`` and whose pedestal follows the charge equations of Tanno et
al. (section 2), with the split fraction, boost ratios, copy loss, p-well junctions and
feedthrough measured on the extracted core. ``model/fit.py`` takes its parameters at each
corner from block runs of the extracted core (the main pair alone with the dummy idle, the
dummy fired three times in each hold, and the switch device alone for its threshold), never
from the pedestal that it is compared with. The model's page (doc/model.rst) gives its
equations and every parameter. The main ones, from the model bench of the CI run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - split fraction f (of the inner device's charge)
     - 1.154
     - 1.019
     - 1.176
   * - beta1, g_main / (VDD + vin)
     - 0.975
     - 0.976
     - 0.972
   * - g_main's drift before its fall, at 0.1 and 1.7 V
     - +135, -32 mV
     - +125, -64 mV
     - +139, -13 mV
   * - f_drift, the drift's share of channel charge on vout
     - -0.066
     - 0.546
     - -0.067
   * - beta2, g_dummy / (VDD + vcopy), first pulse
     - 0.985
     - 0.984
     - 0.985
   * - epsilon, and the constant copy loss
     - 2.08%, 4.6 mV
     - 1.91%, 3.8 mV
     - 2.26%, 5.7 mV
   * - threshold V_TH
     - 0.705 V
     - 0.773 V
     - 0.654 V
   * - vin to vout in hold
     - 0.092 fF
     - 0.091 fF
     - 0.094 fF
   * - mid to vout, extracted
     - 2.03 fF
     - 2.03 fF
     - 2.03 fF
   * - mid's step from the opening to rel_main, at vin = 0
     - -11.0 mV
     - -10.2 mV
     - -12.3 mV
   * - agreement with the transistors
     - 0.091 mV
     - 0.075 mV
     - 0.177 mV
   * - model's own pedestal variation
     - 0.321 mV
     - 0.433 mV
     - 0.383 mV

f can exceed 1 because vout also takes part of the outer device's charge through mid, which
the model counts against the inner device alone. f_drift is near zero at tt and fast_hot and
0.55 at slow_cold. It is what the fit gives, and why it differs that much was not traced. The
dummy step comes from the first dummy pulse of each hold, the one that the IP fires.

The records too long for CI run on the model at its tt fit (``make model-spectrum``,
``make model-thd-amplitude``, ``make model-thd-frequency``, 2026-12-26, with the defaults of
model/tubhold.sv, the tt fit of the CI run). At 1.6 Vpp and 2.417 MHz the model gives -77.6 dB
over 1024 samples, against -74.0 dB for the transistors over 64 samples at 2.422 MHz
(``make plots``, extracted). Its THD falls from -82.5 dB at 0.10 MHz to -77.4 dB at 2.49 MHz,
because the sampling instant moves with the input (the model's g_main ramp crosses vin + V_TH
later for low inputs), and rises from -96.1 dB at 0.2 Vpp to -77.6 dB at 1.6 Vpp.

.. image:: thd_sweeps.png

Clock logic and its flow
------------------------

``rtl/clock_phases.sv`` instantiates the kit cells of ``cells/clock_phases.sp`` one for one.
The stock OpenROAD flow places and routes it on sky130hd with every instance kept, no clock
tree, no repair or port buffers and fill cells only (``flow/flow.py``), and fails if the routed
netlist differs from the RTL. Timing uses the kit's ss view at -40 C, 1.60 V and its ff view at
100 C, 1.95 V, with a 5% derate on every delay. The routed GDS is clock_phases' layout in every
bench, and ``signoff/clock_phases.toml`` passes both DRC decks and LVS against the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - routing, antenna and KLayout DRC violations
     - 0
     - flow bench, CI
   * - setup slack, worst of slow and fast
     - 1.569 ns
     - flow bench, CI
   * - hold slack, worst of slow and fast
     - 0.358 ns
     - flow bench, CI
   * - failed checks of the logic bench, both SDF corners
     - 0
     - logic bench, CI
   * - unknown outputs after reset, both SDF corners
     - 0
     - logic bench, CI
   * - gap at the falling clk edge (tt, slow_cold, fast_hot)
     - 1.89, 3.16, 1.47 ns
     - clock_phases bench, signoff/clock_phases.toml, CI, extracted macro
   * - gap at the rising clk edge (tt, slow_cold, fast_hot)
     - 1.65, 2.75, 1.27 ns
     - same
   * - macro area
     - 3600 um2
     - CI

The logic bench runs the RTL in Icarus around the model, with the routed macro's delays
annotated from the SDF that OpenSTA writes at each corner, and checks that trk and hld never
overlap, that each gap is at least its delay chain, that en low clears both phases and
releases the wells only after them, that the first phase after a release is a track from a
rising clk edge, and that the model's held samples follow vin within 20 mV. The reset test
holds en low with clk running and stopped, then releases it, and counts every unknown output.

What the technique buys
-----------------------

``make compare`` runs three circuits side by side in one ngspice run at tt, with the pedestal
bench's nine levels and its held-sample rule. Each has its own 100 ohm source, clkbuf_2
drivers and comparator_pair load. The first is tubhold. The second is the same extracted core
with hld at vss and hld_b at vdd, so the dummy never boosts and the pair's own charge stays on
vout. Note that g_dummy also gates the middle-node tie, so in this circuit mid is never tied to
vcopy and floats through the hold. The third is a plain CMOS transmission gate
(``cells/transmission_gate.sp``, schematic) on the same five-unit MIM hold capacitor, driven by
trk and trk_b of its own clock_phases. Its NMOS is 14 um wide, as the earlier single main
switch was, and its 62 um PMOS makes the on-resistance 57 ohm at both ends of the range
(``gate_ron`` in the same configuration). In the middle of the range both devices are near
threshold and the on-resistance peaks at 410 ohm.

.. image:: compare.png

.. list-table::
   :header-rows: 1

   * - Circuit
     - Pedestal variation
     - Mean pedestal
     - View
   * - tubhold
     - 0.381 mV
     - -4.51 mV
     - extracted core
   * - tubhold, hld held low
     - 7.71 mV
     - -16.78 mV
     - extracted core
   * - transmission gate
     - 52.13 mV
     - 10.80 mV
     - schematic gate

The run is ``make compare`` on 2026-12-26 on the tree of the CI run
(``build/compare/compare.csv``), with the routed clock macro as extracted driving all three.
tubhold shows 0.381 mV here, against 0.380 mV in its own pedestal bench at tt (CI and
``make plots``). The pedestal bench also draws 100 uA from vout early in each track to measure
the pair's Ron, which this deck leaves out.

Without the dummy the boosted pair pulls vout down by 12.7 to 20.4 mV, about 4.8 mV more for
each volt of input. The transmission gate's pedestal bends where its PMOS takes over, because the PMOS
channel charge grows with the input while the NMOS charge shrinks.

Input kickback
--------------

At the start of track vin must lift the bottom plate of C_B1 (and through it the load on
g_main) and the main and copy p-wells to the input, and top up C_C, which lost part of its
copy in hold. ``make kickback`` integrates the current of the 100 ohm source over 40 ns from
the 50% point of the rising clk edge. It takes the second period at each level, so vout
already sits at the level and the charge is the IP's own. In the 40 ns after the window less
than 1.9 fC arrives at every level.

.. list-table::
   :header-rows: 1

   * - vin
     - 0.1 V
     - 0.5 V
     - 0.9 V
     - 1.3 V
     - 1.7 V
   * - Charge drawn from vin
     - 244 fC
     - 443 fC
     - 632 fC
     - 808 fC
     - 984 fC

These come from ``make kickback`` on 2026-12-26 at tt on the tree of the CI run (extracted
core and routed macro, ``build/datasheet/kickback.csv`` holds all nine levels). The driver of
vin must deliver up to 0.98 pC at every rising clk edge and settle within the track phase. The
charge was 0.88 pC before the copy switch was widened to 16 um, coupled to g_main and C_B1 grew
to 24 units.

Energy per sample
-----------------

``make energy`` integrates the supply current of the IP over each of ten periods with the THD
bench's 1.6 Vpp sine at tt. A sample costs 3.55 pJ on average, 3.38 to 3.73 pJ depending on
where the sine is. The same record gives a mean power of 17.73 uW, and the power bench in the
same command gives 17.73 uW as well (3.55 pJ at 5 MHz). The comparator's bias and the input
source are not counted. Run on 2026-12-26 on the tree of the CI run, extracted core and routed
macro. On the earlier single switch, with the kit's cell SPICE in place of the
routed macro, the same run gave 2.55 pJ, because the drawn cells carry the junctions and
wiring that the kit's SPICE leaves out. That comparison was not repeated for the pair.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
on a held sample is an estimate. ``make noise`` runs ``.noise`` on the switch pair's schematic
in track, with its gates held by sources at the levels of a running IP (g_main at
vin + 0.95 vdd, the dummy and the middle-node tie off), the 100 ohm source and the comparator
load. mid has no source, because in track it follows vin through the outer device. The output
noise on vout is integrated from 1 kHz to 1 THz, and the sample keeps what vout carries when
the switch opens.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin 0.1 V
     - vin 0.9 V
     - vin 1.7 V
   * - tt
     - 58.6 uV rms
     - 58.0 uV rms
     - 58.1 uV rms
   * - slow_cold
     - 48.0 uV rms
     - 47.7 uV rms
     - 47.8 uV rms
   * - fast_hot
     - 69.6 uV rms
     - 68.8 uV rms
     - 68.9 uV rms

These are from ``make noise`` on 2026-12-25 (schematic switch pair), run again on 2026-12-26 on
the tree of the CI run with the same figures to the printed digit (the switch pair did not
change). At tt 58.0 uV is kT/C for
1.23 pF, where the single 14 um switch gave 60.3 uV (1.14 pF). The pair leaves less junction on
vout than the single switch did, so the lower figure does not come from vout's own capacitance,
and its cause was not traced. Against the 0.45 mV rms of 10-bit quantisation noise the estimate
adds 1.2% at fast_hot. The plan asks that each estimate lie within 10% of kT/C of the total
capacitance on vout at that corner's temperature. With c_hold from the model bench of the CI
run (1118, 1252 and 986 fF), kT/C is 60.9, 50.7 and 70.8 uV at tt, slow_cold and fast_hot, and
the estimates at 0.1 V lie 4%, 5% and 2% under it.

In the operating point the outer and inner devices (12.1 mS each at tt), the main p-well's
tracking switch and the dummy p-well's release conduct. The dummy, the middle-node tie, the
dummy p-well's tie and the main p-well's release are off, below 3e-13 S at tt and 3e-11 S at
fast_hot. The run holds g_dummy from a 0 V source instead of the dummy generator, because the
kit gives the fully-on ``nfet_g5v0d10v5`` pull-down that holds g_dummy low in track a negative
thermal noise. That pull-down reaches vout only through the gate overlap of the dummy, and
of the tie on mid, a few fF against 1.1 pF. Above 100 GHz the spectrum levels off near
5 pV/sqrt(Hz), and the last decade of the band holds 1.5 to 1.7% of the noise power at tt.

Droop against the held level
----------------------------

``make droop-levels`` holds each of the nine levels twice, as the droop bench does, and reads
the change of vout from 8 ns to 108 ns after the falling edge. In the first hold vin stays at
the level. In the second it moves 10 ns after the edge to the far end of the range (1.7 V for
levels up to 0.9 V, 0.1 V above).

.. image:: droop_levels.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest change, vin kept
     - Change, vin stepped from 0.1 V to 1.7 V
     - Change, vin stepped from 1.7 V to 0.1 V
   * - tt
     - -0.013 mV
     - 0.107 mV
     - -0.109 mV
   * - slow_cold
     - 0.014 mV
     - 0.094 mV
     - -0.081 mV
   * - fast_hot
     - -0.018 mV
     - 0.123 mV
     - -0.128 mV

With vin kept, the held sample moves by at most 0.018 mV (fast_hot), far inside the
specification's 0.4 mV. With vin stepped the change follows the step, about 0.067 mV per volt at tt. The drawn
core puts 0.062 fF between vin and vout, which carries about 0.094 mV of a 1.6 V step on
1.06 pF, so most of the change comes that way. The single 14 um switch gave 4.3 mV here through its
3.0 fF. These are from ``make droop-levels`` on 2026-12-26 on the tree of the CI run
(extracted core and routed macro), and the plot shows tt.