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

While the main switch conducts, vout follows vin through the track time constant ``tau``
(steps of ``t_track``, 50 ps). When trk falls, g_main holds its track level
beta1 (VDD + vin) for ``t_fall`` and then falls as a ramp whose slope grows with the level at
which it will cross vin + V_TH:

.. math::

   \frac{dg_{main}}{dt} = -(S_0 + S_1 (v_{in} + V_{TH}))

The model steps this fall every ``t_edge`` (2 ps), and the switch opens where g_main crosses
vin + V_TH. The sample is vout at that instant, found between the last two steps, so a low
input, whose crossing comes on the slower part of the fall, is sampled later than a high one,
as in the circuit. We then write the paper's channel charge (the reference paper, Tanno et al.,
"Low-Voltage, Low-Distortion and Rail-to-Rail CMOS Sample and Hold Circuit", section 2,
equation 1) with the measured split fraction f in place of its half, its feedthrough
(equation 4) as the overlap below the turn-off level, and the step that rel_dummy's fall has
left on vout while the switch still conducted:

.. math::

   \Delta v_{out} = -\frac{f\,C_{ch}(g_{track} - v_{s} - V_{TH}) + C_{ov,main}(v_{s} + V_{TH})}{C_{hold}} + V_{rel,dummy}

The copy is left at ``vcopy = vin + copy_offset + copy_slope vin``. When rel_main rises the main
p-well goes from vin to vss. Its junction to vout follows the gate-edge grading of the kit's
nfet_01v8 cards at L = 0.15 um (m = 0.8, phi = 0.956 V), and the release edge adds its own
feedthrough:

.. math::

   \Delta v_{out} = -\frac{C_{well,main}\,J(v_{out} - v_{in}, v_{out})}{C_{hold}} + V_{release},
   \qquad J(a, b) = \frac{\phi}{1-m}\left[(1 + b/\phi)^{1-m} - (1 + a/\phi)^{1-m}\right]

When hld rises the dummy generator's bottom plate shares vcopy, the dummy's gate goes to
beta2 (VDD + vcopy), and the dummy (both ends on vout) takes its whole channel charge from vout
(equation 2), with its overlaps (equation 5), its p-well going from vss to vcopy, and the
constant charge of the hld and hld_b edges:

.. math::

   v_{copy} \leftarrow (1-\epsilon)\,v_{copy} - V_{loss}, \qquad g_{dummy} = \beta_2 (V_{DD} + v_{copy})

   \Delta v_{out} = \frac{C_{dummy}(g_{dummy} - v_{out} - V_{TH}) + C_{ov,dummy}\,g_{dummy}
   + C_{well,dummy}\,J(v_{out} - v_{copy}, v_{out}) + Q_{hld}}{C_{hold}}

In hold, vout leaks by ``i_leak + g_leak vout`` and follows a change of vin through
``c_vin``. When hld falls the dummy gives its step back, and the next track takes over.

Fit
---

model/fit.py takes the parameters from three block runs at one corner. None of them is the
pedestal that the model is compared with. The channels are not fitted: c_channel and c_dummy
are the drawn W L of xmain and xdummy in cells/switch_pair.sp times the kit's oxide (epsrox
3.9, toxe 4.148 nm, the same in every nfet_01v8 card at every corner). Every other relation is
linear in its parameters and fitted by least squares.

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
     - beta1 (g_main 2 ns before each edge), the main step before rel_main (f and c_ov_main),
       v_rel_dummy (the step at 0.9 V less the last period's), the p-well step across
       rel_main, g_main's crossing of vin + V_TH (its time and slope, so t_fall, slew and
       slew_gain), the copy at 8 ns, the leakage from 10 to 45 ns, the vin coupling at the vin
       move 50 ns into each hold, tau from the log of the track error, and c_hold from 10 fC
       put on vout in the first hold
   * - benches/model/dummy.sp
     - kit buffers timed as clock_phases at tt (as benches/core_alone.sp); rel_main rises 3 ns
       before three hld pulses in each hold, with rel_dummy high between them
     - epsilon and the copy loss (vcopy across each pulse), beta2 (g_dummy against vcopy), and
       the dummy step, which gives c_ov_dummy, c_well_dummy and q_hold_edges once the channel
       and V_TH are known

What is assumed:

- Both switches see the same V_TH, the threshold with the body at the source, because each
  p-well follows its switch's source while the channel forms. The extrapolated threshold is
  taken as the level at which the channel charge starts.
- The dummy's channel is W L Cox. With the channel fixed, a free vout term added to the dummy
  step came out at 0.08 fF beside the 8.74 fF channel (the tt dummy run of ``signoff sim
  signoff/tubhold.toml model --corner tt``, 2026-12-25, read by a script that was not kept),
  so the drawn channel agrees with the run.
- The dummy step cannot separate the dummy's overlap from the charge of the hld and hld_b
  edges by anything but the slope of g_dummy with vcopy, so c_ov_dummy holds every coupling
  that follows g_dummy (the bottom plate's p-well included) and q_hold_edges every constant
  one.
- The main step is linear in vin, so it has exactly two coefficients, f and c_ov_main.
  rel_dummy's step is measured apart for that reason.
- Each p-well junction is one junction on the gate-edge law. The area law (mjs 0.44) and a
  linear part came out negative beside it.

Each pulse of the dummy run shares vcopy with the emptied bottom plate again, so the later
pulses see a lower vcopy against nearly the same vout. The dummy step is fitted on the second
and third pulses only and then predicts the first, which is the one that sets a held sample.

Parameters
----------

Fitted by ``signoff sim signoff/tubhold.toml model --corner C`` on 2026-12-25 (extracted core,
routed clock_phases macro, extracted). The defaults of model/tubhold.sv are the tt column.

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
     - 1124.4
     - 1258.7
     - 991.8
   * - tau
     - ns
     - track time constant, g_main's rise included
     - 1.43
     - 1.73
     - 1.21
   * - c_channel
     - fF
     - main switch, drawn W L Cox
     - 17.48
     - 17.48
     - 17.48
   * - c_dummy
     - fF
     - dummy, drawn W L Cox
     - 8.74
     - 8.74
     - 8.74
   * - v_th
     - V
     - threshold of the device alone (threshold run)
     - 0.705
     - 0.773
     - 0.654
   * - f
     -
     - share of the main channel charge on vout
     - 0.826
     - 0.797
     - 0.830
   * - c_ov_main
     - fF
     - main gate to vout
     - 4.76
     - 4.52
     - 4.93
   * - c_ov_dummy
     - fF
     - dummy gate to vout
     - 6.25
     - 5.34
     - 6.32
   * - q_hold_edges
     - fC
     - hld and hld_b edges onto vout
     - -5.08
     - -3.18
     - -5.69
   * - v_rel_dummy
     - mV
     - step left by rel_dummy's fall
     - -0.134
     - -0.081
     - -0.149
   * - beta1
     -
     - g_main over (vdd + vin)
     - 0.9739
     - 0.9771
     - 0.9696
   * - beta2
     -
     - g_dummy over (vdd + vcopy)
     - 0.9886
     - 0.9894
     - 0.9872
   * - copy_offset
     - mV
     - vcopy less vin at vin = 0
     - -3.06
     - -1.98
     - -4.31
   * - copy_slope
     -
     - vcopy less vin per volt
     - -0.00089
     - -0.00083
     - -0.00092
   * - epsilon
     -
     - share of vcopy lost at hld
     - 0.0211
     - 0.0195
     - 0.0233
   * - copy_loss
     - mV
     - constant part of that loss
     - 5.67
     - 4.66
     - 6.76
   * - c_well_main
     - fF
     - main p-well junction, zero bias
     - 6.67
     - 7.44
     - 5.68
   * - c_well_dummy
     - fF
     - dummy p-well junction, zero bias
     - 4.55
     - 6.69
     - 3.45
   * - v_release
     - mV
     - rel_main feedthrough
     - 0.82
     - 0.74
     - 0.87
   * - t_fall
     - ns
     - clk edge to the start of g_main's ramp
     - 1.551
     - 2.623
     - 1.170
   * - slew
     - V/ns
     - g_main's slope at a crossing level of 0 V
     - 6.87
     - 4.75
     - 8.54
   * - slew_gain
     - 1/ns
     - its growth per volt of crossing level
     - 0.943
     - 0.527
     - 1.579
   * - c_vin
     - fF
     - vin to vout in hold
     - 3.06
     - 3.04
     - 3.05
   * - i_leak, g_leak
     - nA, nS
     - hold leakage
     - -0.04, 0.05
     - -0.02, 0.05
     - -0.03, 0.02

beta1 here is g_main over (vdd + vin), the generator's own ratio. The boost-ratio row of
signoff/core.toml reads (g_main - vin) / vdd, which is lower (0.952 at tt). q_hold_edges is a
charge into vout, negative where the falling hld_b outweighs the rising hld. The leakage is
below what the runs resolve (its residual is 0.1 to 0.3 nA).

The residuals of the same runs, at tt, slow_cold and fast_hot: main step 0.114, 0.079 and
0.110 mV, main p-well step 0.041, 0.054 and 0.033 mV, dummy step on the first pulse 0.088,
0.076 and 0.102 mV, and the opening instant 7.8, 9.6 and 3.7 ps.

Agreement
---------

The model bench runs the three block runs and the transistor pedestal (benches/model/pedestal.sp,
the stimulus of benches/pedestal.sp and its held-sample rule) two at a time, fits, runs the
model in Icarus at the nine levels (model/pedestal_tb.sv) and compares. It names both the core
and clock_phases as its cells, so every run simulates the routed macro as extracted. About 60 to
75 s of CPU per corner. Runs of 2026-12-25, ``signoff sim signoff/tubhold.toml model --corner C``:

.. list-table::
   :header-rows: 1

   * - corner
     - agreement (limit 0.2 mV)
     - model less transistor
     - model variation (limit 0.8 mV)
     - transistor variation
   * - tt
     - 0.071 mV at 0.1 V
     - -0.035 to +0.071 mV
     - 0.193 mV
     - 0.155 mV
   * - slow_cold
     - 0.031 mV at 1.7 V
     - -0.025 to +0.031 mV
     - 0.240 mV
     - 0.239 mV
   * - fast_hot
     - 0.079 mV at 0.3 V
     - +0.015 to +0.079 mV
     - 0.296 mV
     - 0.307 mV

The main run and the pedestal run share the macro, so the sample, rel_dummy's step and hld come
in the same order and at the same delays in both. In the tt pedestal deck of that bench, run
again by hand with the phases saved, g_main crossed vin + V_TH 1.66 to 1.70 ns after the
falling clk edge, hld rose 3.26 ns after it (65 ps before rel_main), and vout had settled to
within 2 uV by 5 ns, well before the held sample at 8 ns.

The copy-cap fault (tests/faults/copy_cap.patch, C_C from 30 units to 3) was run once on a
patched clone outside the repository, built with ``make layout`` and the routed macro of
``make flow``, ``signoff sim signoff/tubhold.toml model --corner tt`` on 2026-12-25: epsilon
went from 0.021 to 0.168 and the copy loss from 5.7 to 35.0 mV, and the model's variation from
0.19 to 3.50 mV, over the 0.8 mV of row model_variation. The agreement went to 0.50 mV.

Long records
------------

Run on the model at its tt defaults (make targets, outside CI, 2026-12-25). The near-Nyquist
tone is bin 495 of 1024 at 5 MS/s (2.4169921875 MHz), since 2.421875 MHz (bin 496) shares a
factor of 16 with the record and repeats every 64 samples. Each record has 2 warm-up periods
and 1024 held samples, and its THD folds harmonics 2 to 9 (tubhold/figures.py). The testbench
steps vin every 10 ps for 5 ns after each falling clk edge, where the switch opens, and every
50 ps elsewhere.

``make model-spectrum`` writes build/model/spectrum.csv (bin, frequency_hz, level_dbc) and gives
a THD of -75.82 dB at 1.6 Vpp.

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
     - -94.37
     - -88.33
     - -84.76
     - -82.19
     - -80.17
     - -78.51
     - -77.09
     - -75.82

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
     - -79.61
     - -79.56
     - -79.37
     - -79.09
     - -78.71
     - -78.27
     - -77.78
     - -77.27
     - -76.73
     - -76.20
     - -75.82
     - -75.68

At low frequency the THD is the static bow of the model's pedestal. It then falls by 4 dB
towards Nyquist, because the sampling instant moves with vin. The transistor thd bench gives
-77.6 dB at tt (extracted core, 64 samples at 2.42 MHz, CI run of 2026-12-25), so the model is
1.8 dB worse at the near-Nyquist tone. The two records differ in length and bin, and the model's
fall is a straight ramp, whose sampling spread over 0.1 to 1.7 V is 27 ps at tt against 39 ps
for the crossing in the main run. The difference has not been traced further.
