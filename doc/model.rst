Behavioural model
=================

model/tubhold.sv is a real-number SystemVerilog model of tubhold with the IP's ports (vin,
clk, en, vdd, vout, with vin, vdd and vout as reals). It instantiates clock_phases from
rtl/clock_phases.sv, so trk, hld and the well releases come from the kit cells as in the
circuit, and en low clears both phases. It compiles in Icarus 13::

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 model/tubhold.sv rtl/clock_phases.sv \
        TESTBENCH $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

The kit's cell models have no gate delays, so trk falls, rel_main and hld rise at the clk edge
itself. The model waits for its own sample before it takes the main p-well release and the
dummy, whatever order the cells raise them in.

Operation
---------

While the main pair conducts, vout follows vin through the track time constant ``tau``
(steps of ``t_track``, 50 ps). When trk falls, g_main leaves its track level
g_track = beta1 (VDD + vin) for the level g_start at which its fall starts. Between trk's fall
and smp_b's rise gp's rise and smp_b's own edge lift the floating gate, and at the top of the
range, where gp cannot turn the gate drive off, g_bi's pull-down takes the top plate and g_main
down with it. The move is a line less a logistic step:

.. math::

   g_{start} - g_{track} = D_0 + D_1 v_{in} - \frac{D_{step}}{1 + e^{-(v_{in} - v_{D})/w_{D}}}

(``drift_offset``, ``drift_slope``, ``drift_step``, ``drift_centre``, ``drift_width``).
g_main holds g_start for ``t_fall`` and then falls as a ramp whose slope grows with the level
at which it will cross vin + V_TH:

.. math::

   \frac{dg_{main}}{dt} = -(S_0 + S_1 (v_{in} + V_{TH}))

The model steps this fall every ``t_edge`` (2 ps), and the pair opens where g_main crosses
vin + V_TH. The sample is vout at that instant, found between the last two steps, so a low
input, whose crossing comes on the slower part of the fall, is sampled later than a high one,
as in the circuit. We then write the paper's channel charge (the reference paper, Tanno et al.,
"Low-Voltage, Low-Distortion and Rail-to-Rail CMOS Sample and Hold Circuit", section 2,
equation 1) for the inner device with the measured split fraction f in place of its half, its
feedthrough (equation 4) as the overlap below the turn-off level, and the step that rel_dummy's
fall has left on vout while the pair still conducted. The drift's charge has its own share
``f_drift``, because part of it leaves while the pair still conducts:

.. math::

   \Delta v_{out} = -\frac{f\,C_{ch}(g_{track} - v_{s} - V_{TH}) + f_{drift}\,C_{ch}(g_{start} - g_{track}) + C_{ov,main}(v_{s} + V_{TH})}{C_{hold}} + V_{rel,dummy}

The copy is left at ``vcopy = vin + copy_offset + copy_slope vin``.

The pair's middle node starts at the sample and takes the rest of the pair's charge. Every
later move of mid reaches vout through ``c_mid_vout``, the extracted mid-to-vout capacitance
(2.03 fF, mostly the facing mid and vout strips of the row):

.. math::

   v_{mid} = v_{s} + M_0 + M_1 v_{s}, \qquad \Delta v_{out} = \frac{C_{mid,vout}\,\Delta v_{mid}}{C_{hold}}

When rel_main rises the main p-well goes from vin to vss. Its junction to vout follows the gate-edge grading of the kit's
nfet_01v8 cards at L = 0.15 um (m = 0.8, phi = 0.956 V), and the release edge adds its own
feedthrough:

.. math::

   \Delta v_{out} = -\frac{C_{well,main}\,J(v_{out} - v_{in}, v_{out})}{C_{hold}} + V_{release},
   \qquad J(a, b) = \frac{\phi}{1-m}\left[(1 + b/\phi)^{1-m} - (1 + a/\phi)^{1-m}\right]

mid falls with the same well through its own junction, ``mid_well`` per farad on mid, and the
edge's feedthrough ``mid_release``:

.. math::

   \Delta v_{mid} = -k_{mid}\,J(v_{mid} - v_{in}, v_{mid}) + V_{mid,release}

When hld rises the dummy generator's bottom plate shares vcopy, and so does mid, which the
middle-node switch ties to vcopy with the same gate. The dummy's gate goes to
beta2 (VDD + vcopy), and the dummy (both ends on vout) takes its whole channel charge from vout
(equation 2), with its overlaps (equation 5), its p-well going from vss to vcopy, and the
constant charge of the hld and hld_b edges:

.. math::

   v_{copy} \leftarrow (1-\epsilon)\,v_{copy} - V_{loss} + s_{mid}(v_{mid} - v_{copy}),
   \qquad g_{dummy} = \beta_2 (V_{DD} + v_{copy})

   \Delta v_{out} = \frac{C_{dummy}(g_{dummy} - v_{out} - V_{TH}) + C_{ov,dummy}\,g_{dummy}
   + C_{well,dummy}\,J(v_{out} - v_{copy}, v_{out}) + Q_{hld}}{C_{hold}}

mid then moves to vcopy, and that restore is one more move through ``c_mid_vout``. Taken
together, mid leaves ``c_mid_vout (vcopy - v_s)`` on vout, a few uV, because vcopy sits within
the copy error of the sample. The fit still needs the terms one by one, because the main run
leaves mid untied.

In hold, vout leaks by ``i_leak + g_leak vout`` and follows a change of vin through
``c_vin``. When hld falls the dummy gives its step back, and the next track takes over.

Fit
---

model/fit.py takes the parameters from three block runs at one corner. None of them is the
pedestal that the model is compared with. The channels are not fitted: c_channel and c_dummy
are the drawn W L of xinner and xdummy in cells/switch_pair.sp times the kit's oxide (epsrox
3.9, toxe 4.148 nm, the same in every nfet_01v8 card at every corner). c_channel is the inner
device alone, because the outer device's charge reaches vout only through mid, which the mid
terms carry; the fit still requires xouter in the cell. f is then 1.02 to 1.18, since vout
also takes some of the outer device's charge while the inner one still conducts. c_mid_vout is read from
the C lines between mid and vout in the core of the netlist that the runs simulated
(SIGNOFF_NETLIST), and a netlist without one is an error. Every other relation is linear in its
parameters and fitted by least squares.

.. list-table::
   :header-rows: 1

   * - run
     - phases
     - what it gives
   * - benches/model/threshold.sp
     - none: the dummy's nfet_01v8 alone at its drawn size, body on the source, 50 mV on the
       drain, the gate ramped over the supply in 2 us
     - V_TH, by linear extrapolation at the largest transconductance, less half the drain
       voltage
   * - benches/model/main.sp
     - clock_phases drives the main side and rel_dummy as in the IP; the core's hld is tied to
       vss and its hld_b to vdd, so the dummy never boosts. A last period repeats 0.9 V with
       rel_dummy held at vdd.
     - beta1 (g_main 2 ns before each edge), g_start (g_main's highest level in the 0.5 ns
       before its crossing, so the five drift terms), the main step before rel_main (f,
       f_drift and c_ov_main),
       v_rel_dummy (the step at 0.9 V less the last period's), the p-well step across
       rel_main, g_main's crossing of vin + V_TH (its time and slope, so t_fall, slew and
       slew_gain), the copy at 8 ns, the leakage from 10 to 45 ns, the vin coupling at the vin
       move 50 ns into each hold, tau from the log of the track error, c_hold from 10 fC
       put on vout in the first hold, and mid's steps (mid_offset and mid_slope from the
       crossing to rel_main, mid_well and mid_release across it)
   * - benches/model/dummy.sp
     - kit buffers timed as clock_phases at tt (as benches/core_alone.sp); rel_main rises 3 ns
       before three hld pulses in each hold, with rel_dummy high between them
     - epsilon, the copy loss and mid_share (vcopy across each pulse, against mid before it),
       beta2 (g_dummy against vcopy on the first pulse of each hold), and the dummy step less
       mid's restore, with the measured g_dummy, which gives c_ov_dummy, c_well_dummy and
       q_hold_edges once the channel and V_TH are known

The main run holds hld low, so the middle-node switch never closes there and mid is left
where the pair's charge and the main p-well put it (30 to 70 mV below vin at tt). That is
90 uV on vout at most, which the IP's tie would undo. The fit therefore subtracts
``c_mid_vout / c_hold`` times mid's move since g_main crossed vin + V_TH from both vout steps
of the main run, and fits mid's own steps from v(xcore.mid). In the dummy run the first pulse
of each hold meets mid at that level and the later pulses meet it near vcopy. This is why
mid_share can be told apart from epsilon.

What is assumed:

- Both switches see the same V_TH, the threshold with the body at the source, because each
  p-well follows its switch's source while the channel forms. The extrapolated threshold is
  taken as the level at which the channel charge starts.
- The dummy's channel is W L Cox. With the channel fixed, a free vout term added to the dummy
  step came out at 0.08 fF beside the 8.74 fF channel of the single-switch core's dummy (the
  tt dummy run of ``signoff sim signoff/tubhold.toml model --corner tt``, 2026-12-25, read by a
  script that was not kept). It has not been repeated for the pair's 4 um dummy.
- The dummy step cannot separate the dummy's overlap from the charge of the hld and hld_b
  edges by anything but the slope of g_dummy with vcopy, so c_ov_dummy holds every coupling
  that follows g_dummy (the bottom plate's p-well included) and q_hold_edges every constant
  one.
- The main step has exactly three coefficients, f, f_drift and c_ov_main, over the
  measured g_start. rel_dummy's step is measured apart for that reason.
- mid couples to vout only through the extracted capacitance. The off inner device adds no
  coupling of its own, and its gate is held at vss.
- Each p-well junction is one junction on the gate-edge law. The area law (mjs 0.44) and a
  linear part came out negative beside it.

Each pulse of the dummy run shares vcopy with the emptied bottom plate again, so the later
pulses see a lower vcopy against nearly the same vout, and they boost up to 20 mV less than
the first (why was not traced). The IP fires the dummy once a hold, so beta2 and the dummy
step both come from the first pulse of each hold, and the later pulses are a check on the
step.

Parameters
----------

Fitted by the model bench in the CI run of 2026-12-26 (``signoff run signoff/tubhold.toml`` in
``.ci/run`` on a fresh clone; extracted core, routed clock_phases macro, extracted). The
defaults of model/tubhold.sv are the tt column.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - tt
     - slow_cold
     - fast_hot
   * - c_hold
     - fF
     - C_H with vout's wiring and the comparator load
     - 1117.7
     - 1251.8
     - 985.6
   * - tau
     - ns
     - track time constant, g_main's rise included
     - 1.39
     - 1.75
     - 1.15
   * - c_channel
     - fF
     - inner device, drawn W L Cox
     - 9.99
     - 9.99
     - 9.99
   * - c_dummy
     - fF
     - dummy, drawn W L Cox
     - 4.99
     - 4.99
     - 4.99
   * - v_th
     - V
     - threshold of the device alone (threshold run)
     - 0.705
     - 0.773
     - 0.654
   * - f
     -
     - share of the inner channel charge on vout
     - 1.154
     - 1.019
     - 1.176
   * - c_ov_main
     - fF
     - main gate to vout
     - 2.74
     - 3.05
     - 2.77
   * - c_ov_dummy
     - fF
     - dummy gate to vout
     - 3.83
     - 3.26
     - 3.82
   * - q_hold_edges
     - fC
     - hld and hld_b edges onto vout
     - -3.20
     - -2.01
     - -3.48
   * - v_rel_dummy
     - mV
     - step left by rel_dummy's fall
     - -0.157
     - -0.111
     - -0.211
   * - beta1
     -
     - g_main over (vdd + vin)
     - 0.9747
     - 0.9756
     - 0.9720
   * - beta2
     -
     - g_dummy over (vdd + vcopy)
     - 0.9852
     - 0.9843
     - 0.9845
   * - copy_offset
     - mV
     - vcopy less vin at vin = 0
     - -4.32
     - -3.00
     - -5.97
   * - copy_slope
     -
     - vcopy less vin per volt
     - -0.00200
     - -0.00171
     - -0.00221
   * - epsilon
     -
     - share of vcopy lost at hld
     - 0.0208
     - 0.0191
     - 0.0226
   * - copy_loss
     - mV
     - constant part of that loss
     - 4.64
     - 3.84
     - 5.67
   * - c_well_main
     - fF
     - main p-well junction, zero bias
     - 4.44
     - 4.90
     - 3.84
   * - c_well_dummy
     - fF
     - dummy p-well junction, zero bias
     - 2.67
     - 4.01
     - 2.08
   * - v_release
     - mV
     - rel_main feedthrough
     - 0.51
     - 0.46
     - 0.53
   * - t_fall
     - ns
     - clk edge to the start of g_main's ramp
     - 1.626
     - 2.773
     - 1.268
   * - slew
     - V/ns
     - g_main's slope at a crossing level of 0 V
     - 11.28
     - 7.40
     - 13.36
   * - slew_gain
     - 1/ns
     - its growth per volt of crossing level
     - 0.664
     - 0.039
     - 1.674
   * - drift_offset
     - mV
     - g_main's move to where its fall starts, at vin = 0
     - 142.9
     - 124.4
     - 144.5
   * - drift_slope
     -
     - that move's change per volt of vin
     - 0.0269
     - -0.0075
     - -0.0083
   * - drift_step
     - mV
     - the move lost above drift_centre, where the gate drive stays on
     - 288.2
     - 221.5
     - 159.6
   * - drift_centre
     - V
     - centre of that step
     - 1.268
     - 1.414
     - 1.051
   * - drift_width
     - V
     - width of that step
     - 0.370
     - 0.222
     - 0.274
   * - f_drift
     -
     - share of the move's channel charge that lands on vout
     - -0.066
     - 0.546
     - -0.067
   * - c_vin
     - fF
     - vin to vout in hold
     - 0.092
     - 0.091
     - 0.094
   * - c_mid_vout
     - fF
     - mid to vout, extracted (C_mid,vout)
     - 2.027
     - 2.027
     - 2.027
   * - mid_offset
     - mV
     - mid's step from the crossing to rel_main at vin = 0 (M_0)
     - -10.98
     - -10.21
     - -12.25
   * - mid_slope
     -
     - that step per volt of vin (M_1)
     - -0.0144
     - -0.0127
     - -0.0163
   * - mid_well
     -
     - mid's p-well junction per farad on mid, zero bias (k_mid)
     - 0.0163
     - 0.0162
     - 0.0159
   * - mid_release
     - mV
     - rel_main feedthrough onto mid (V_mid,release)
     - 2.00
     - 1.85
     - 2.12
   * - mid_share
     -
     - share of mid's distance from vcopy that vcopy takes at the tie (s_mid)
     - 0.0726
     - 0.0728
     - 0.0725
   * - i_leak, g_leak
     - nA, nS
     - hold leakage
     - -0.03, 0.06
     - -0.01, 0.05
     - -0.03, 0.04

beta1 here is g_main over (vdd + vin), the generator's own ratio. The boost-ratio row of
signoff/core.toml reads (g_main - vin) / vdd, which is lower (0.953 at tt in the pedestal bench). q_hold_edges is a
charge into vout, negative where the falling hld_b outweighs the rising hld. The leakage is
below what the runs resolve (its residual is 0.1 to 0.3 nA).

The residuals of the same runs, at tt, slow_cold and fast_hot: main step 0.048, 0.052 and
0.174 mV, main p-well step 0.015, 0.015 and 0.018 mV, dummy step on the first pulses 0.036,
0.050 and 0.057 mV (0.087, 0.090 and 0.092 mV on the later pulses, which the fit leaves out),
copy loss 0.184, 0.185 and 0.179 mV, beta2 on the first pulses 3.1, 4.8 and 2.4 mV, g_main's
drift 2.1, 3.2 and 2.7 mV, and the opening instant 7.2, 18.0 and 1.8 ps. The untied mid had
moved vout by 0.094, 0.078 and 0.115 mV at most in the main run before the fit took it out.

Agreement
---------

The model bench runs the three block runs and the transistor pedestal (benches/model/pedestal.sp,
the stimulus of benches/pedestal.sp and its held-sample rule) two at a time, fits, runs the
model in Icarus at the nine levels (model/pedestal_tb.sv) and compares. It names both the core
and clock_phases as its cells, so every run simulates the routed macro as extracted. From the
CI run of 2026-12-26 (``signoff run signoff/tubhold.toml`` in ``.ci/run`` on a fresh clone):

.. list-table::
   :header-rows: 1

   * - corner
     - agreement (limit 0.2 mV)
     - model less transistor
     - model variation (limit 0.8 mV)
     - transistor variation
   * - tt
     - 0.091 mV at 1.7 V
     - -0.034 to +0.091 mV
     - 0.321 mV
     - 0.381 mV
   * - slow_cold
     - 0.075 mV at 1.7 V
     - -0.008 to +0.075 mV
     - 0.433 mV
     - 0.410 mV
   * - fast_hot
     - 0.177 mV at 1.7 V
     - -0.118 to +0.177 mV
     - 0.383 mV
     - 0.498 mV

The model follows the bend that g_main's drift puts into the pedestal at slow_cold. The
largest misses are at the top of the range, and at fast_hot, where the transistors' pedestal
bends near 1 V and the main step leaves 0.17 mV, the model's curve is flatter than theirs.
With the dummy step fitted on the later pulses, as before, the same core gave 0.150, 0.138 and
0.239 mV (design notes, The model missed the wider copy switch at fast_hot).

The main run and the pedestal run share the macro, so the sample, rel_dummy's step and hld come
in the same order and at the same delays in both. On the tree before the generators' stress rework, in the tt
pedestal deck of that bench run again with the phases saved, g_main crossed vin + V_TH 1.66 to
1.70 ns after the falling clk edge, hld rose 3.26 ns after it (65 ps before rel_main), and vout had settled to
within 2 uV by 5 ns, well before the held sample at 8 ns.

The copy-cap fault (tests/faults/copy_cap.patch, C_C from 30 units to 3) was run once with the
pair on a patched copy outside the repository, built with ``make layout`` and the routed macro
of ``make flow``, ``signoff sim signoff/tubhold.toml model --corner tt`` on 2026-12-25. epsilon
went from 0.020 to 0.106, the copy loss from 4.6 to 20.2 mV and mid_share from 0.066 to 0.381,
and the model's variation from 0.22 to 2.04 mV, over the 0.8 mV of row model_variation. The
agreement went to 0.24 mV.

Long records
------------

Run on the model at its tt defaults (make targets, outside CI, 2026-12-26, on the tree of the
CI run whose tt fit the defaults are). The near-Nyquist
tone is bin 495 of 1024 at 5 MS/s (2.4169921875 MHz), since 2.421875 MHz (bin 496) shares a
factor of 16 with the record and repeats every 64 samples. Each record has 2 warm-up periods
and 1024 held samples, and its THD folds harmonics 2 to 9 (tubhold/figures.py). The testbench
steps vin every 10 ps for 5 ns after each falling clk edge, where the switch opens, and every
50 ps elsewhere.

``make model-spectrum`` writes build/model/spectrum.csv (bin, frequency_hz, level_dbc) and gives
a THD of -77.55 dB at 1.6 Vpp.

``make model-thd-amplitude`` writes build/model/thd_amplitude.csv:

.. list-table::
   :header-rows: 1

   * - amplitude
     - 0.2 Vpp
     - 0.4
     - 0.6
     - 0.8
     - 1.0
     - 1.2
     - 1.4
     - 1.6
   * - THD, dB
     - -96.07
     - -90.02
     - -86.44
     - -83.86
     - -81.85
     - -80.20
     - -78.79
     - -77.55

``make model-thd-frequency`` writes build/model/thd_frequency.csv, at 1.6 Vpp:

.. list-table::
   :header-rows: 1

   * - frequency, MHz
     - 0.103
     - 0.249
     - 0.503
     - 0.747
     - 1.001
     - 1.245
     - 1.499
     - 1.743
     - 1.997
     - 2.241
     - 2.417
     - 2.485
   * - THD, dB
     - -82.46
     - -82.38
     - -82.10
     - -81.69
     - -81.15
     - -80.56
     - -79.91
     - -79.27
     - -78.61
     - -77.99
     - -77.55
     - -77.38

At low frequency the THD is the static bow of the model's pedestal. It then falls by 5 dB
towards Nyquist, because the sampling instant moves with vin. The transistor thd bench gave
-74.0 dB at tt (extracted core, 64 samples at 2.42 MHz, CI run of 2026-12-26), so the model is
3.6 dB better at the near-Nyquist tone. The two records differ in length and bin, and the
model's fall is a straight ramp from its drifted start, whose sampling spread over 0.1 to
1.7 V is 24 ps at tt against 36 ps for the crossing in the main run. The difference has not
been traced further.
