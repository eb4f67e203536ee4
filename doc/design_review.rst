Design review
=============

The plan in tubhold architecture was reviewed before any circuit was designed, by reviewers who had only the tubhold specification and the plan. Each finding came with a worked case that fails, and the plan was changed for all of them with no limit eased. The numbers in the cases are the reviewers' hand estimates from the kit's model cards, not simulations. Cases C1 to C3 come from a second reading of the plan and the specification, also with no simulation; C2 and C3 were then run in the benches named in their rows, and C1 by the flow and the routed macro's own configuration. Rows R1 to R5 and G come from a review of the plan for the drawn core, the routed clock macro and the model fit; R1 was measured with a probe deck before it was fixed, and each is now covered by the run named in its row. Rows D1 to D6 come from a review of a proposed change for the droop row, a series main switch with its middle node held on vcopy in hold, by a reviewer who had the specification, the plan and the proposal with its schematic trial; the numbers are from single-device and small-circuit probe decks of the kit's models at ss, -40 C, 1.62 V, tt and ff, 85 C, 1.98 V. The change was not adopted then. Rows S1 to S5 come from a third review, of the same pair sized against a Ron budget taken from the THD row (250 ohm at slow_cold) and of the plan for device stress, by a reviewer who had the specification, the changed plan and the landed tree, with hand estimates and no simulation; the pair was adopted with the fixes in those rows. The benches named below run at tt, slow_cold and fast_hot under the sign-off command unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 9 40 25

   * - Case
     - Severity
     - Fix
     - Covered by
   * - O1. A g_main fall slow enough for 20 ps of spread leaves only about 0.2 of the channel charge on C_H, and the half-width dummy over-corrects (15 to 25 mV constant pedestal at fast_hot)
     - serious
     - The constant pedestal gets a budget of its own (8 mV). The old slope rule is replaced by simulated pedestals at 0.1, 0.9 and 1.7 V, which must agree within 0.4 mV at each corner. C_B2, C_C and the dummy's junctions are the knobs, and the model takes the fitted split fraction f.
     - function and pedestal, and the model bench, whose block run with hld held low prints the split fraction ``f`` at each corner (extracted core).
   * - O2. The load on vcopy holds the dummy p-well about 77 mV under vout at 1.7 V (about 1 mV of slope)
     - serious
     - Every load on vcopy is counted in epsilon, which must stay at 2% or less (C_C of 3 pF or more). Because the kit's MIM model has no bottom-plate capacitance, the schematic carries an estimate of it. Same cause as B1.
     - pedestal, which prints ``epsilon``, on the extracted core (still over its budget, on the pending list), and the model bench, which fits epsilon from its own block run and holds the model's pedestal to the transistors' (model_agreement).
   * - O3. An error on vcopy reaches the pedestal at about 31 fF per volt, and a 5 V copy switch has no overdrive at 1.7 V, slow_cold
     - serious
     - The copy error must be 5 mV or less at the full-scale slew. The copy switch is a thin, scaled replica of the main switch in its own switched p-well, and its time constant is within 0.4 ns of the main path's. Same device finding as L1.
     - thd, which prints ``copy_error_mv``.
   * - O4. When track starts on a full-scale upward step, g_main rides on the vin node while vout lags (about 2.34 V across the switch at 1.98 V)
     - serious
     - g_main rises at least three times more slowly than vout settles, and the 2.0 V device-pair budget includes the I Ron drop.
     - stress at 1.98 V (full-scale steps) and settling.
   * - O5. A held sample at 5 ns can come before g_dummy has settled (about 6 ns at slow_cold)
     - moderate
     - The held sample is taken 8 ns after the falling clk edge and droop is measured from 8 to 108 ns. A budget requires g_dummy to be within 6 mV of its final value by then.
     - pedestal and droop at slow_cold.
   * - L1. A grounded-body 5 V device stalls near 1.5 V at slow_cold (vcopy 200 mV short)
     - serious
     - 5 V devices are kept to pull-downs with the source on vss. Each device that passes the signal is thin, sits in a p-well that follows its source, and keeps 0.3 V of overdrive at vin = 1.7 V, ss, -40 C and 1.62 V.
     - stress, and pedestal at slow_cold (its 1.7 V level).
   * - L2. A PMOS with its n-well on a boosted top plate sees 3.68 V gate to source, and a logic-gated precharge PMOS dumps C_B1 while tracking
     - serious
     - Rule 1 (tubhold architecture, Device voltage rule) now sets the gate too. The gate-drive PMOS has its gate pulled to the bottom plate while tracking, and the precharge PMOS is gated by g_main.
     - stress, which names the worst device and terminal pair.
   * - L3. At vdd = 0.8 V with vin = 1.7 V present, the main p-well sits 0.9 V above its deep n-well (a PNPN path fed from 100 ohm)
     - serious
     - en stays low until vdd is in range, and the datasheet states this as an operating rule. While en is low, rel_main and rel_dummy from clock_phases stay high and hold the p-wells at vss through their pull-downs.
     - startup and stress, which ramp vdd with vin present. stress prints ``pwell_forward_v``, which the project row ``pwell_forward`` holds to 0.3 V.
   * - L4. en rising in hold, after a long power-down, boosts the dummy with no track first (g_dummy 3.4 V above a drifted vout)
     - serious
     - A flip-flop in clock_phases releases en only at a rising clk edge, which makes the first phase a track. An operating rule keeps clk low for at most 10 us while en is high.
     - stress (en raised and dropped in mid-track and mid-hold, and a 10 us hold), and the logic bench and its reset test in Icarus with the routed macro's delays (logic_bench, logic_reset), whose first-track and stopped-clock cases cover the release.
   * - L5. Released by trk_b, the main p-well drops while g_main is still falling, so the switch opens 170 ps earlier at 1.7 V than at 0.1 V (about -52 dB)
     - serious
     - The main p-well and the main bottom plate are released by rel_main at least 0.5 ns after g_main is low. A bulk switch and its pull-down then never conduct together. The design adds one more ordering of this kind. The bottom-plate input device has its own gate (g_bi), which falls before g_main, and the g_main pull-down is clocked by the late-rising smp_b. This keeps the generator's turn-off current from being drawn out of vin through the 100 ohm source just before the sample.
     - thd, and pedestal, which prints ``sample_spread_ps`` and ``sample_delay_ns``.
   * - B1. About 57 fF on vcopy in hold gives epsilon = 5.4% with a 1 pF C_C, leaving about 1.4 mV of junction and body-effect slope
     - serious
     - epsilon is held to 2% (C_C near 3 pF), and a slope-balance budget of 0.4 mV covers all signal-dependent terms at each corner.
     - pedestal, which prints ``epsilon``.
   * - B2. The half-width dummy assumes equal halves, but a slow ramp sends about 0.3 of the charge to C_H (0.8 mV of slope, a model 3.8 mV off)
     - serious
     - The dummy keeps half width. beta1 of 0.95 or more and a narrower main switch keep the residue small. The split fraction f is measured in a switch_pair block run with the real ramp and the 100 ohm source and passed to the model (Wegmann, Vittoz and Rahali, "Charge injection in analog MOS switches").
     - pedestal, and the model bench, which prints ``f`` from its block run with hld held low and holds the model to the transistors' pedestal (model_agreement).
   * - B3. beta1 of 0.9 lets Ron move by 24% over the input range at slow_cold
     - moderate
     - beta1 must be 0.95 or more at slow_cold, with the g_main load taken from the drawn net once it exists.
     - pedestal, which prints ``beta1``, and thd, both on the extracted g_main net, and the boost_ratio row of signoff/core.toml at slow_cold.
   * - B4. The longest runs were estimated at about 260 CPU-minutes against the 240 that 8 cores give in 30 minutes (a probe found the estimate pessimistic, but the risk stands)
     - serious
     - Each bench has a CPU budget. stress simulates two sine periods around the steepest slope, a mismatch sample simulates one settled period, and reltol stays at 1e-4.
     - .ci/run, which prints its own wall time.
   * - B5. A dummy-width fault patched into the schematic alone leaves the extracted netlist unchanged, or fails LVS
     - moderate
     - The fault patches the schematic and the layout script together, so LVS still matches and the extracted pedestal_variation row fails.
     - The fault in signoff/tubhold.toml (tests/faults/dummy_width.patch), which the faults check catches as a failed pedestal_variation row.
   * - C1. The routed clock_phases macro is never compared with the netlist the benches simulate, and timing repair may resize or remove the delay cells in the NAND feedback, closing the non-overlap gap on silicon
     - serious
     - The latch and delay cells are marked dont_touch. The flow fails when the routed cells or connections differ from the clock_phases schematic, and the pedestal bench runs once on the routed netlist.
     - flow (every instance dont_touch, and flow/flow.py fails when the routed netlist differs from rtl/clock_phases.sv), LVS of the routed GDS against the clock_phases schematic in signoff/clock_phases.toml, and the pedestal bench, which simulates the routed macro as extracted (0.1545 mV at tt, ``signoff sim signoff/tubhold.toml pedestal --corner tt``, 2026-12-25).
   * - C2. A droop bench that steps vin before the 8 ns reference hides vin-to-vout coupling (1 fF moves vout by 1.6 mV for a full-scale step)
     - serious
     - The droop bench holds vin at the sampled level and steps it to the other end of the range 10 ns after the falling clk edge, in both directions. The row then sees coupling and leakage together.
     - droop, which also prints the core's vin-to-vout capacitance from the netlist that it simulated, held to 0.1 fF by the project row ``hold_isolation``. With the single switch it saw 3.0 fF and missed (3.8 to 4.9 mV); with the series pair (S1 to S5) the core carries 0.062 fF and droop is 0.10 to 0.16 mV (extracted core, CI run of 2026-12-25).
   * - C3. The p-well forward bias was checked only at 1.98 V, where it cannot appear (at 1.62 V with vin = 1.7 V it is +0.08 V), and startup raised en at 90% of vdd, against the operating rule at slow_cold
     - moderate
     - stress also runs at 1.62 V, and the project row ``pwell_forward`` fails a forward bias above 0.3 V at both supplies. startup ramps vdd in 1 us and raises en at 1.05 us, after vdd has reached its final value.
     - stress at 1.98 V and at 1.62 V (``pwell_forward``), and startup (``startup_pwell_forward``). pwell_forward is met (0.26 V at slow_cold, extracted core and routed macro, CI's run on this tree), and so is startup_pwell_forward (0.25 V at slow_cold, the same run), although at t = 0 of the ramp that figure depends on the solver's path (design notes).
   * - R1. A disable released the wells while the channel still conducted: en falling in mid-track put 2.27 V from the main switch's gate to its body and drew about 0.9 mA from vin (tt, 1.98 V, vin at 1.7 V), and in mid-hold drained vcopy by 180 mV
     - serious
     - Each release waits for the delayed feedback of its own phase (keep_main, keep_dummy in clock_phases), so a disable keeps a clk edge's order, and the dummy's bottom-plate pull-down is clocked by rel_dummy.
     - stress, which drops en in mid-track with vin at 1.7 V and in mid-hold with vcopy at 1.7 V and prints ``disable_source_ua`` (236 uA at tt, 1.98 V, extracted core and routed macro, CI's run on this tree; on the schematic the 221 uA of a disable equalled an ordinary sampling edge's, design notes) and ``disable_vcopy_drop_mv`` (28 mV, the same run). Closed: on the landed single switch a disable in mid-track pulled on vin exactly as a normal sampling edge does, 23.6 mV at tt and 1.98 V, measured both ways.
   * - R2. The kit's Verilog models of the delay, NAND, AND and inverter cells have no delay, so in Icarus the chain is 0 ns, the gap check fails on the correct logic and the feedback fault changes nothing
     - serious
     - The logic bench compiles with -gspecify, annotates the SDF that OpenSTA writes for the routed macro at the slow and the fast corner, and takes each gap limit from the four delay cells' annotated delays in that SDF.
     - logic (``python3 -m tubhold.logic``), and the logic_feedback fault. Without the SDF the clean and the faulty RTL print the same 56 failures at the same times (design notes); with it the clean RTL gives 0 and the fault 74 (``python3 -m tubhold.logic`` in a copy of the tree with the patch, after ``make flow``, 2026-12-25).
   * - R3. The models configuration runs no DRC or LVS on a listed layout and simulates the extracted netlist even where LVS fails
     - serious
     - The drawn core also has signoff/core.toml, of kind analog, where both DRC decks and LVS judge it, with its own row (beta1 at slow_cold on the core_alone bench) and the layout fault. The routed clock macro has signoff/clock_phases.toml, with its non-overlap gap as its own row.
     - signoff/core.toml in CI; the main p-well tap fault fails its lvs check. The routed clock macro has signoff/clock_phases.toml, where both DRC decks and LVS pass on build/gds/clock_phases.gds and the gap rows hold at every corner (``signoff run signoff/clock_phases.toml --only drc,lvs,pex`` and ``signoff sim`` of its bench, 2026-12-25).
   * - R4. Extraction keeps a p-well over deep n-well only as 120 aF/um2 of linear capacitance, with no diode or sidewall
     - serious
     - The five well nets are ports of core, labelled in its top cell. cells/wells.sp, instantiated in cells/tubhold.sp, adds each junction's diode and the capacitance that extraction leaves out, from the well areas and perimeters of the drawn deep n-well holes, which ``make layout`` checks against the layout script (layout/wells.py).
     - pedestal and the p-well rows on the extracted core, and the pedestal terms runs (``make pedestal-terms``).
   * - R5. The committed stress probe table named schematic nodes, which the flat extracted core renames
     - moderate
     - The stress post builds its device table from the netlist that the run simulated (``--netlist $SIGNOFF_DIR/run.sp``); only the well list and the block rules are committed.
     - startup and stress on the extracted core, which print their figures and the worst pair per block.
   * - G. The p-well rows failed only through ngspice's default gmin: at slow_cold the floating wells sat 0.435 V above the deep n-well at 1e-12 S and 0.259 V at 1e-18 S
     - moderate
     - Every bench runs at ``gmin=1e-18``, where the figure had converged (design notes, Well levels set by gmin).
     - stress (``pwell_forward``, met at 0.26 V at slow_cold, extracted core and routed macro, CI's run on this tree). The start-up figure at t = 0 is met at 0.25 V in the same run but depends on the solver's path (design notes).
   * - D1. Two 20 um switches in series give 68 to 75 ohm at slow_cold against the 60 ohm Ron budget (one 14 um switch 50 to 55 ohm); each needs 25 to 28 um
     - serious
     - Not adopted: the series pair would be 3.3 to 3.7 times the gate area of the single switch.
     - none; the single switch stays (settling and thd on the extracted core).
   * - D2. The constant pedestal of the series pair is about -21 mV at every corner with a junction-balanced dummy (28 um each, 14 um dummy), against the 8 mV budget, because the first device's channel charge on the middle node reaches vout through the second
     - serious
     - Not adopted. A wider dummy with the junctions of a narrower one would set the constant, but not D3.
     - none; the trial's -13.4 mV at fast_hot with 14 um devices is in the design notes (droop attempts).
   * - D3. The pedestal slope of the series pair changes by 2.8 to 3.3 mV from ss to ff, so a trim set at tt leaves 1.1 to 1.6 mV of variation at slow_cold and fast_hot against the 0.8 mV row (the single switch's 0.8 mV spread leaves its 0.31 to 0.45 mV)
     - serious
     - Not adopted; no fix was found that keeps the series pair within the Ron budget. The droop row stays on the pending list.
     - droop and pedestal on the extracted single switch (CI).
   * - D4. Restoring the middle node after the sample draws a signal-dependent 2 to 13 mV from C_C (0.44 to 0.66% more epsilon, 0.2 to 0.3 mV of pedestal slope), which the epsilon budget did not count
     - moderate
     - Not adopted with the change.
     - none.
   * - D5. The series pair adds 42 to 49 fF on g_main, which takes beta1 from 0.969 to 0.954 and slows the g_main fall, widening the sampling-instant spread that is already over its budget
     - moderate
     - Not adopted with the change.
     - none; beta1 and the spread are printed by pedestal and thd.
   * - D6. A 0.15 fF vin-to-vout target with the 2 nA leakage allowance adds up to 0.42 mV, over the 0.4 mV droop row; the measured hold leakage is tens of pA
     - minor
     - Not adopted with the change. Any later isolation of vout must split the droop row between coupling and leakage from measured figures.
     - droop, whose bench with vin kept at the level gives 0.04 mV or less (``make droop-levels``, extracted core).
   * - S1. The model's main block run holds hld low, so g_dummy never ties mid to vcopy. When rel_main pulls the main p-well to vss, mid falls through its junction (0.53 V at 1.7 V) and the inner device carries 0.75 mV of it onto vout, which the IP's tie would undo, so the fitted step is about 0.7 mV too steep
     - serious
     - The main block run saves v(mid), the fit takes mid's excursion after the inner device opens times the extracted mid-to-vout capacitance out of the step, and model/tubhold.sv carries the middle node and its restore charge as terms of their own.
     - model (model_agreement and the project row model_variation at every corner, extracted core): 0.139, 0.071 and 0.161 mV of agreement at tt, slow_cold and fast_hot (CI run of 2026-12-25). With the 0.41 pF middle-node cap the untied mid moved vout by 0.11 mV at most in the main block run, not the 0.75 mV estimated, because the cap holds mid's fall at the p-well release to about 16 mV.
   * - S2. vout - vcopy is the copy error plus the copy loss (37 to 46 mV at 1.7 V), so mid could not sit within 20 mV of vout as the plan first asked
     - moderate
     - mid must be within 2 mV of vcopy by the held sample, and the offset's cost and the restore charge are counted in the slope balance and in epsilon.
     - pedestal, which prints ``mid_offset_mv`` (0.003 mV or less at every corner, extracted core, CI run of 2026-12-25).
   * - S3. Only part of the proposed width range works: two 5 um devices are 272 to 308 ohm at slow_cold, and at 10 um the constant pedestal scales to -7.5 to -9.6 mV against the 8 mV budget
     - moderate
     - Start at 6 to 8 um, the junction rule setting the dummy's width. On the extracted core 8 um devices with a 4 um dummy gave -9.2 mV at fast_hot, and a 0.41 pF capacitor on mid brought it to -4.7 mV (design notes, Constant pedestal of the pair).
     - pedestal at three corners (constant and variation), which also prints the pair's Ron at 0.1 and 1.7 V (``ron_low_ohm``, ``ron_high_ohm``): 215 and 220 ohm at slow_cold (the same runs).
   * - S4. The relaxed Ron spends a delay budget that is already overdrawn: a 61 ps spread at slow_cold plus about 27 ps of Ron term is near 89 ps against 45 ps, though THD is still estimated near -69 dB there
     - moderate
     - The pair is sized against the THD budget of -66 dB at slow_cold, and the spread's cause is read so that it can be brought to its own 20 ps.
     - thd at three corners, and pedestal, which prints ``ron_term_ps``, ``sample_spread_ps`` and their sum ``delay_ps`` (57 ps at slow_cold, 45 ps at tt, 40 ps at fast_hot, the same runs; on the pending list). The spread's cause at slow_cold is in the design notes.
   * - S5. The clock cures leave cells over 2.1 V: the keep gates take the falling feedback on B, the input buffers and AND gates fall under no cure, and long inverter chains would switch about 1 pF a period
     - moderate
     - The input-order rule for every nand2, buf_2 and and2_4 for the buffers and gates, and inverter chains sized to the 0.5 ns gap at fast_hot.
     - stress, with the worst pair printed per block, and the clock macro's gap rows. Not built yet: the stress row stays on the pending list.
   * - E1. A 1 ns full-scale vin edge inside a track put the copy switch at 2.26 V (1.98 V)
     - serious
     - 16 um copy switch, a MIM from g_main to g_copy, 12 um copy gate pull-down.
     - stress with in-track edges, extracted and schematic.
