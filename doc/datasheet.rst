tubhold datasheet
=================

tubhold is a rail-to-rail track-and-hold in SKY130 at 1.8 V, the sampling front end of a
10-bit SAR ADC at 5 MS/s. It samples vin onto a 1 pF MIM hold capacitor (C_H) through a
14 um thin-oxide NMOS whose gate is boosted to VDD + vin while tracking, so the switch's
on-resistance does not follow the signal. A half-width dummy on the hold node is driven by a
second bootstrap generator whose input is a copy of the sample held on its own capacitor
(C_C). The dummy's gate then swings by the same VDD + vin as the main gate, and the dummy takes
back the main switch's channel charge and gate feedthrough at every input level. This is the
clock-boost, input-tracking switch with its dummy of Tanno et al., "Low-Voltage,
Low-Distortion and Rail-to-Rail CMOS Sample and Hold Circuit" (section 2), carried to a 2.1 V
device rule with switched p-wells.

Block diagram
-------------

::

    clk --+    +--------------+ trk_b, smp, smp_b  +----------------+  g_main
    en  --+--->| clock_phases |------------------->| bootstrap_main |----------+---------------+
               |  (hd cells)  | rel_main           +----------------+          |               |
               +--------------+                            ^ vin               | copy gate     v
                  |  |  hld, hld_b, rel_main    +-----------------+            |   +------------------------+       +-----------------+
                  |  +------------------------->| bootstrap_dummy |<-----------+   | switch_pair            | vout  | comparator_pair |
                  |                            |  copy cap C_C   |--------------->|  main switch vin->vout |------>|  (bench load)   |
                  |      rel_main, rel_dummy   |  boost cap C_B2 | g_dummy, vcopy |  dummy W/2 on vout     |       +-----------------+
                  +--------------------------->+-----------------+                |  hold cap C_H          |
                                                       ^ vin                      +------------------------+

clock_phases makes the non-overlapping phases from clk with kit standard cells. The core
(bootstrap_main, bootstrap_dummy and switch_pair) is drawn by ``layout/core.py``:

.. image:: core.png
   :width: 100%

From the left are the main generator with its boost capacitor C_B1 above it, the switch block
(main switch, dummy and copy switch in one deep n-well, C_H above) and the dummy generator
with C_C and its boost capacitor C_B2.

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

A sample is taken at the falling clk edge. The switch opens 1.27 ns after the 50% point of
that edge at tt, and vout is read 8 ns after it, once the dummy has settled.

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
``.ci/run`` on a fresh clone on 2026-12-25. The view of every figure is the extracted core
(Magic's netlist of the drawn core) with the schematic of clock_phases and the p-well junction
estimates. No figure comes from the model, which is not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Status
   * - Function error
     - 20 mV max
     - 2.95 mV
     - 1.57 mV
     - 4.24 mV
     - met
   * - THD, 1.6 Vpp at 2.42 MHz
     - -62 dB max
     - -77.6 dB
     - -82.1 dB
     - -74.1 dB
     - met
   * - Pedestal variation, 0.1 to 1.7 V
     - 0.8 mV max
     - 0.129 mV
     - 0.171 mV
     - 0.451 mV
     - met
   * - Pedestal mismatch sigma, 30 samples
     - 0.3 mV max
     - 0.0876 mV
     -
     -
     - met
   * - Settling error 80 ns after a full-scale step
     - 0.8 mV max
     - 0.0002 mV
     - 0.00004 mV
     - 0.0083 mV
     - met
   * - Droop over 100 ns of hold, full-scale vin step in hold
     - 0.4 mV max
     - 4.30 mV
     - 3.82 mV
     - 4.91 mV
     - not met
   * - Largest 1.8 V device pair at 1.98 V
     - 2.1 V max
     - 2.48 V
     - 2.50 V
     - 2.45 V
     - not met
   * - Power
     - 60 uW max
     - 12.7 uW
     -
     -
     - met
   * - Start-up
     - 2 cycles max
     - 1
     - 1
     - 1
     - met

THD at the stretch limit of -70 dB is met at tt. The droop misses because the drawn main
switch couples vin to vout by 3.0 fF, and the stress row waits for a new turn-off order in the
generators and drawn clock cells. Both are on the pending list with their causes, and the
README gives the project's own p-well rows.

The pedestal against the input at the three corners comes from ``signoff sim
signoff/tubhold.toml pedestal --corner CORNER``, run once per corner by ``make plots`` on
2026-12-25 (extracted core). Its variations equal those of the CI run above.

.. image:: pedestal.png

What the technique buys
-----------------------

``make compare`` runs three circuits side by side in one ngspice run at tt, with the pedestal
bench's nine levels and its held-sample rule. Each has its own 100 ohm source, clkbuf_2
drivers and comparator_pair load. The first is tubhold. The second is the same extracted core
with hld at vss and hld_b at vdd, so the dummy never boosts and the main switch's own charge
stays on vout. The third is a plain CMOS transmission gate (``cells/transmission_gate.sp``,
schematic) on the same five-unit MIM hold capacitor, driven by trk and trk_b of its own
clock_phases. Its NMOS is the 14 um main switch, and its 62 um PMOS makes the on-resistance
57 ohm at both ends of the range (``gate_ron`` in the same configuration). In the middle of the
range both devices are near threshold and the on-resistance peaks at 410 ohm.

.. image:: compare.png

.. list-table::
   :header-rows: 1

   * - Circuit
     - Pedestal variation
     - Mean pedestal
     - View
   * - tubhold
     - 0.136 mV
     - -2.93 mV
     - extracted core
   * - tubhold, hld held low
     - 12.29 mV
     - -23.87 mV
     - extracted core
   * - transmission gate
     - 52.53 mV
     - 10.57 mV
     - schematic gate, schematic clock_phases

The run is ``make compare`` on 2026-12-25 (``build/compare/compare.csv``). tubhold shows
0.136 mV here against 0.129 mV in its own pedestal bench. The two other circuits share the
run's time steps, and the difference is within what reltol moves (the design notes give the
pedestal at reltol 1e-5).

Without the dummy the boosted switch pulls vout down by 17 to 30 mV, 7.7 mV more for each volt
of input. The transmission gate's pedestal bends where its PMOS takes over, because the PMOS
channel charge grows with the input while the NMOS charge shrinks.

Input kickback
--------------

At the start of track vin must lift the bottom plate of C_B1 (and through it the load on
g_main) and the main and copy p-wells to the input, and top up C_C, which lost part of its
copy in hold. ``make kickback`` integrates the current of the 100 ohm source over 40 ns from
the 50% point of the rising clk edge. It takes the second period at each level, so vout
already sits at the level and the charge is the IP's own. Almost all of it
arrives within 10 ns. The 40 ns after the window hold under 0.05 fC at every level.

.. list-table::
   :header-rows: 1

   * - vin
     - 0.1 V
     - 0.5 V
     - 0.9 V
     - 1.3 V
     - 1.7 V
   * - Charge drawn from vin
     - 158 fC
     - 318 fC
     - 473 fC
     - 640 fC
     - 869 fC

These come from ``make kickback`` on 2026-12-25 at tt (extracted core,
``build/datasheet/kickback.csv`` holds all nine levels). The driver of vin must deliver up to
0.87 pC at every rising clk edge and settle within the track phase.

Energy per sample
-----------------

``make energy`` integrates the supply current of the IP over each of ten periods with the THD
bench's 1.6 Vpp sine at tt. A sample costs 2.55 pJ on average, 2.26 to 2.94 pJ depending on
where the sine is. The same record gives a mean power of 12.73 uW, and the power bench in the
same command gives 12.73 uW as well (2.55 pJ at 5 MHz). The comparator's bias and the input
source are not counted. Run on 2026-12-25, extracted core.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
on a held sample is an estimate. ``make noise`` runs ``.noise`` on the switch pair's schematic
in track, with its gates held by sources at the levels of a running IP (g_main at
vin + 0.95 vdd, the dummy off), the 100 ohm source and the comparator load. The output noise on
vout is integrated from 1 kHz to 1 THz, and the sample keeps what vout carries when the switch
opens.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin 0.1 V
     - vin 0.9 V
     - vin 1.7 V
   * - tt
     - 60.9 uV rms
     - 60.3 uV rms
     - 60.4 uV rms
   * - slow_cold
     - 50.1 uV rms
     - 49.8 uV rms
     - 49.9 uV rms
   * - fast_hot
     - 71.6 uV rms
     - 70.9 uV rms
     - 71.0 uV rms

These are from ``make noise`` on 2026-12-25 (schematic switch pair). At tt 60.3 uV is kT/C for
1.14 pF, C_H with the junctions and the comparator input on vout. Against the 0.45 mV rms of
10-bit quantisation noise this adds 1.3% at fast_hot.

In the operating point the main switch (21.3 mS), the main p-well's tracking switch and the
dummy p-well's release conduct. The dummy, the dummy p-well's tie and the main p-well's
release are off, below 2e-13 S. The run holds g_dummy from a 0 V source instead of the dummy
generator, because the kit gives the fully-on ``nfet_g5v0d10v5`` pull-down that holds g_dummy
low in track a negative thermal noise. That pull-down reaches vout only through the dummy's
few fF of gate overlap on 1.1 pF. Above 100 GHz the spectrum levels off near 5 pV/sqrt(Hz),
and the last decade of the band holds 2% of the noise power.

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
     - 4.30 mV
     - -4.29 mV
   * - slow_cold
     - -0.009 mV
     - 3.82 mV
     - -3.79 mV
   * - fast_hot
     - -0.038 mV
     - 4.89 mV
     - -4.90 mV

With vin kept, the hold node loses at most 0.04 mV (fast_hot), far inside the specification's
0.4 mV. With vin stepped the change follows the step, 2.7 mV per volt at tt, through the
3.0 fF that the drawn main switch puts between vin and vout. These are from
``make droop-levels`` on 2026-12-25 (extracted core), and the plot shows tt.
