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
itself. The model takes the events of one edge in the circuit's order (sample, main p-well
release, dummy) whatever order the cells raise them in.

Operation
---------

While trk is high, vout follows vin through the track time constant ``tau`` (one step of
``t_track``, 50 ps). When trk falls the main switch opens. We write the paper's channel
charge (the reference paper, Tanno et al., "Low-Voltage, Low-Distortion and Rail-to-Rail CMOS
Sample and Hold Circuit", section 2, equation 1) with the measured split fraction f in place
of its half, and its feedthrough (equation 4) as the overlap below the turn-off level:

.. math::

   g_{main} = \beta_1 (V_{DD} + v_{in}), \qquad
   \Delta v_{out} = -\frac{f\,C_{ch}(g_{main} - v_{in} - V_{TH}) + C_{ov,main}(v_{in} + V_{TH})}{C_{hold}}

The copy is left at ``vcopy = vin + copy_offset + copy_slope vin`` (the copy switch's own charge
and its p-well step on C_C). When rel_main rises the main p-well goes from vin to vss. Its
junction to vout follows the kit's area grading (m = 0.295, phi = 0.725 V) with a linear part
and the release edge's own feedthrough:

.. math::

   \Delta v_{out} = -\frac{C_{well,main}\,J(v_{out} - v_{in}, v_{out}) + C_{well,lin}\,v_{in}}{C_{hold}} + V_{release},
   \qquad J(a, b) = \frac{\phi}{1-m}\left[(1 + b/\phi)^{1-m} - (1 + a/\phi)^{1-m}\right]

When hld rises the dummy generator's bottom plate shares vcopy, the dummy's gate goes to
beta2 (VDD + vcopy), and the dummy (half the main switch, both ends on vout) takes its whole
channel charge from vout (equation 2), with its overlaps (equation 5) and its p-well going from
vss to vcopy:

.. math::

   v_{copy} \leftarrow (1-\epsilon)\,v_{copy} - V_{loss}, \qquad g_{dummy} = \beta_2 (V_{DD} + v_{copy})

   \Delta v_{out} = \frac{\tfrac12 C_{ch}(g_{dummy} - v_{out} - V_{TH}) + C_{ov,dummy}\,g_{dummy}
   + C_{well,dummy}\,J(v_{out} - v_{copy}, v_{out})}{C_{hold}}

In hold, vout leaks by ``i_leak + g_leak vout`` and follows a change of vin through
``c_vin``. When hld falls the dummy gives its step back, and the next track takes over.

The model leaves out the sampling-instant spread (g_main falls more slowly for low inputs,
on the pending list as budget_sample_spread), so its THD is the static bow of its pedestal
alone and does not change with frequency.

Fit
---

model/fit.py takes every parameter from two block runs of the extracted core at one corner.
Neither run is the pedestal that the model is compared with. The physical relations are linear
in the parameters, and each is fitted by least squares.

.. list-table::
   :header-rows: 1

   * - run
     - phases
     - what it gives
   * - benches/model/main.sp
     - clock_phases drives the main side as in the IP; the core's hld is tied to vss and its
       hld_b and rel_dummy to vdd, so the dummy never boosts
     - beta1 (g_main 2 ns before each edge), the main step before rel_main (f and c_ov_main),
       the p-well step across rel_main, the copy at 8 ns, the leakage from 10 to 45 ns, the
       vin coupling at the vin move 50 ns into each hold, tau from the log of the track error,
       and c_hold from 10 fC put on vout in the first hold
   * - benches/model/dummy.sp
     - kit buffers timed as clock_phases at tt (as benches/core_alone.sp); rel_main rises 3 ns
       before three hld pulses in each hold, with rel_dummy high between them
     - epsilon and the copy loss (vcopy across each pulse), beta2 (g_dummy against vcopy), and
       the dummy step, whose dependence on vout gives C_ch and whose constant gives V_TH

Each pulse shares vcopy with the emptied bottom plate again, so the later pulses see a lower
vcopy against nearly the same vout. The dummy step is fitted on the second and third pulses
only and then predicts the first, which is the one that sets a held sample. The main switch's
channel is taken as twice the dummy's (the same finger at twice the width). A vin-dependent f
was tried on the tt runs and left out: it halved the main-step residual, to 0.05 mV, but made f
fall from 0.45 at 0.1 V to -0.39 at 1.7 V with a 16 fF overlap, which is a curve fit and no
longer a charge share.

Parameters
----------

Fitted by ``signoff sim signoff/tubhold.toml model --corner C`` on 2026-12-25 (extracted core,
clock_phases schematic). The defaults of model/tubhold.sv are the tt column.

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
     - 1125.2
     - 1259.6
     - 992.4
   * - tau
     - ns
     - track time constant, g_main's rise included
     - 1.41
     - 1.68
     - 1.21
   * - c_channel
     - fF
     - W1 L1 Cox of the main switch
     - 17.75
     - 17.07
     - 17.20
   * - v_th
     - V
     - threshold with the body at the source
     - 0.519
     - 0.033
     - 0.607
   * - f
     -
     - share of the main channel charge on vout
     - 0.763
     - 0.576
     - 0.853
   * - c_ov_main
     - fF
     - main gate to vout
     - 4.85
     - 4.50
     - 5.10
   * - c_ov_dummy
     - fF
     - dummy gate to vout
     - 2.40
     - -0.46
     - 3.31
   * - beta1
     -
     - g_main over (vdd + vin)
     - 0.9739
     - 0.9771
     - 0.9695
   * - beta2
     -
     - g_dummy over (vdd + vcopy)
     - 0.9886
     - 0.9894
     - 0.9872
   * - copy_offset
     - mV
     - vcopy less vin at vin = 0
     - -2.98
     - -1.98
     - -4.17
   * - copy_slope
     -
     - vcopy less vin per volt
     - -0.00089
     - -0.00085
     - -0.00093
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
     - 13.04
     - 15.01
     - 11.06
   * - c_well_linear
     - fF
     - linear part of the main p-well step
     - -6.35
     - -7.46
     - -5.38
   * - c_well_dummy
     - fF
     - dummy p-well junction, zero bias
     - 8.26
     - 12.29
     - 6.35
   * - v_release
     - mV
     - rel_main feedthrough at vin = 0
     - 0.81
     - 0.76
     - 0.85
   * - c_vin
     - fF
     - vin to vout in hold
     - 3.03
     - 3.03
     - 3.02
   * - i_leak, g_leak
     - nA, nS
     - hold leakage
     - -0.04, 0.05
     - -0.02, 0.05
     - -0.02, 0.03

beta1 here is g_main over (vdd + vin), the generator's own ratio. The boost-ratio row of
signoff/core.toml reads (g_main - vin) / vdd, which is lower (0.952 at tt).

The dummy step fixes only three combinations of V_TH, c_ov_dummy and the dummy's channel,
because vout and vcopy move almost together. At slow_cold the split comes out unphysical
(V_TH of 0.03 V, a negative c_ov_dummy), while the step that they make, and with it the
pedestal, still fits within 0.09 mV. The leakage is below what the runs resolve (its
residual is 0.1 to 0.3 nA), and c_well_linear is negative, so it holds more than wiring.

Agreement
---------

The model bench runs both block runs and the transistor pedestal (benches/model/pedestal.sp,
the stimulus of benches/pedestal.sp and its held-sample rule) two at a time, fits, runs the
model in Icarus at the nine levels (model/pedestal_tb.sv) and compares. About 60 to 73 s of CPU
per corner. Runs of 2026-12-25, ``signoff sim signoff/tubhold.toml model --corner C``:

.. list-table::
   :header-rows: 1

   * - corner
     - agreement (limit 0.2 mV)
     - model variation (limit 0.8 mV)
     - transistor variation
   * - tt
     - 0.175 mV at 0.1 V
     - 0.252 mV
     - 0.129 mV
   * - slow_cold
     - 0.110 mV at 0.1 V
     - 0.197 mV
     - 0.171 mV
   * - fast_hot
     - 0.188 mV at 0.3 V
     - 0.494 mV
     - 0.451 mV

The model sits 0 to 0.19 mV above the transistors at every level and corner, and bows a
little more at tt. The margin to 0.2 mV is small at tt and fast_hot.

The copy-cap fault (tests/faults/copy_cap.patch, C_C from 30 units to 3) was run once on a
patched clone built with ``make layout``, ``signoff sim signoff/tubhold.toml model --corner
tt`` on 2026-12-25: epsilon went from 0.021 to 0.168 and the copy loss from 5.7 to 35.0 mV,
and the model's variation from 0.25 to 4.10 mV, over the 0.8 mV of row model_variation. The
agreement stayed at 0.165 mV.

Long records
------------

Run on the model at its tt defaults (make targets, outside CI, 2026-12-25). The near-Nyquist
tone is bin 495 of 1024 at 5 MS/s (2.4169921875 MHz), since 2.421875 MHz (bin 496) shares a
factor of 16 with the record and repeats every 64 samples. Each record has 2 warm-up periods
and 1024 held samples, and its THD folds harmonics 2 to 9 (tubhold/figures.py).

``make model-spectrum`` writes build/model/spectrum.csv (bin, frequency_hz, level_dbc) and gives
a THD of -77.75 dB at 1.6 Vpp.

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
     - -96.46
     - -90.41
     - -86.84
     - -84.27
     - -82.25
     - -80.55
     - -79.08
     - -77.75

``make model-thd-frequency`` writes build/model/thd_frequency.csv, 1.6 Vpp at bins 21 to 509
(0.1025 to 2.4854 MHz): the THD is -77.73 to -77.75 dB at every frequency, as the model has no
frequency-dependent term. The transistors give -74 dB or better on the thd bench (64 samples),
so the sampling-instant spread that the model leaves out is the larger term at 2.4 MHz.
