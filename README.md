# tubhold

tubhold is a rail-to-rail bootstrapped track-and-hold in SKY130 at 1.8 V. It is the sampling
front end of a 10-bit SAR ADC at 5 MS/s in a wearable ECG and PPG chip, and it samples the
input onto a 1 pF MIM capacitor through a series pair of thin-oxide NMOS whose common gate is
lifted to VDD + vin while tracking. In hold the pair's middle node is tied to the sampled
copy, so the input, which keeps moving while the SAR converts, has no path into the hold node
through the switch's own coupling. A half-width dummy on the hold node is driven by a second
bootstrap generator whose input is that copy, so the dummy takes back the pair's channel
charge and gate feedthrough at every input level. This is the clock-boost,
input-tracking switch with its dummy of Tanno et al., "Low-Voltage, Low-Distortion and
Rail-to-Rail CMOS Sample and Hold Circuit" (section 2), carried to a 2.1 V device rule with
switched p-wells.

```
 clk --+    +--------------+ trk_b, smp, smp_b  +----------------+  g_main
 en  --+--->| clock_phases |------------------->| bootstrap_main |----------+---------------+
            |  (hd cells)  | rel_main           +----------------+          |               |
            +--------------+                            ^ vin               | copy gate     v
               |  |  hld, hld_b, rel_main    +-----------------+            |   +------------------------+       +-----------------+
               |  +------------------------->| bootstrap_dummy |<-----------+   | switch_pair            | vout  | comparator_pair |
               |                            |  copy cap C_C   |--------------->|  pair vin->mid->vout   |------>|  (bench load)   |
               |      rel_main, rel_dummy   |  boost cap C_B2 | g_dummy, vcopy |  mid on vcopy in hold  |       +-----------------+
               +--------------------------->+-----------------+                |  dummy on vout, C_H    |
                                                    ^ vin                      +------------------------+
```

The core, drawn by `layout/core.py` and extracted (`make layout`, then `make picture` for this image):

![core layout](doc/core.png)

From the left: the main generator with C_B1 (24 units) above it, the switch block (the main
pair's row, the half-width dummy with the middle-node switch, and the copy switch in one deep
n-well, with C_H and the middle-node cap above), and the dummy generator with the copy switch's
gate drive and its coupling cap to g_main at its left edge, then C_C (30 units) and C_B2
(20 units). The met1 channel along the bottom joins the blocks and carries the ports.

## Results

The transistor figures below come from the extracted core (Magic's netlist of
`build/gds/core.gds`, with the one correction that `layout/extracted.py` makes, see Sign-off)
and the routed clock macro as Magic extracts it from the flow's GDS, with the p-well junction
estimates of `cells/wells.sp` and the wire estimates between the two blocks in
`cells/tubhold.sp`. The model rows come from the behavioural model (`model/tubhold.sv`) fitted
in the same run, the logic rows from Icarus with the routed macro's SDF, and the flow rows
from the stock flow. Everything was made by `.ci/run` on a fresh clone of this tree on
2026-12-26 (`signoff run` of every configuration; the whole of `.ci/run` took 1254 s). signoff prints "met on the
schematic" for the transistor rows because the bench's clock driver (sky130_fd_sc_hd__clkbuf_2)
and the comparator load are simulated from SPICE; every block of the IP is simulated as
extracted. A row marked pending is on `signoff/pending` with its reason. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the curves and the figures of the runs outside CI.

| Row | Limit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|
| Function error (tt alone) | 20 mV max | 4.67 mV |  |  | extracted | met |
| Function error | 20 mV max | 4.67 mV | 3.28 mV | 6.67 mV | extracted | met |
| THD, 1.6 Vpp near Nyquist | -62 dB max | -74.0 dB | -66.2 dB | -75.3 dB | extracted | met |
| THD, stretch (tt) | -70 dB max | -74.0 dB |  |  | extracted | met (stretch, gates nothing) |
| Pedestal variation, 0.1 to 1.7 V | 0.8 mV max | 0.380 mV | 0.413 mV | 0.479 mV | extracted | met |
| Pedestal mismatch sigma, 30 samples (tt) | 0.3 mV max | 0.060 mV |  |  | extracted | met |
| Settling error 80 ns into the track, full-scale step in the hold before (a step ending later, inside the track, was not run) | 0.8 mV max | 0.0021 mV | 0.0032 mV | 0.0112 mV | extracted | met |
| Droop over 100 ns of hold, full-scale vin step in hold | 0.4 mV max | 0.121 mV | 0.094 mV | 0.143 mV | extracted | met |
| Hold isolation, vin to vout of the core (project row) | 0.1 fF max | 0.062 fF | 0.062 fF | 0.062 fF | extracted | met |
| Largest 1.8 V device pair at 1.98 V | 2.1 V max | 2.21 V | 2.21 V | 2.21 V | extracted | pending |
| Largest 1.8 V device pair at 1.98 V, core schematic with the drawn wiring (`signoff/schematic.toml`) | 2.1 V max | 2.21 V | 2.21 V | 2.21 V | schematic core, extracted macro | pending |
| Power (tt) | 60 uW max | 17.7 uW |  |  | extracted | met |
| Start-up | 2 cycles max | 1 | 1 | 1 | extracted | met |
| P-well forward bias, stress at 1.62 and 1.98 V (project row) | 0.3 V max | 0.229 V | 0.227 V | 0.225 V | extracted | met |
| P-well forward bias, start-up (project row) | 0.3 V max | 0.229 V | 0.227 V | 0.225 V | extracted | met |
| Model against extracted pedestal | 0.2 mV max | 0.091 mV | 0.075 mV | 0.177 mV | model and extracted | met |
| Model's own pedestal variation (project row) | 0.8 mV max | 0.321 mV | 0.433 mV | 0.383 mV | model | met |
| Logic bench failures | 0 | 0 |  |  | model, routed delays | met |
| Reset test unknowns | 0 | 0 |  |  | RTL, routed delays | met |
| Flow routing violations | 0 | 0 |  |  | routed | met |
| Flow setup slack, slow and fast, 5% derate | 0 ns min | 1.569 ns |  |  | routed | met |
| Flow hold slack, slow and fast, 5% derate | 0 ns min | 0.358 ns |  |  | routed | met |

The specification asks for the mismatch and stress rows on the schematic. Both are simulated on
the extracted core and macro, like every other transistor row, and `signoff/schematic.toml`
runs the stress sequence once more on the core's schematic, with the wiring that Magic extracts
between the core's own nets carried as estimates (`layout/estimates.py`). The logic and flow
rows run once, at no process corner, and their figures stand in the tt column.

`signoff run signoff/core.toml` in the same CI run judges the drawn core alone: both DRC
decks and LVS pass, its own row, beta1 of 0.95 or more at slow_cold on the core_alone bench,
is met at 0.954, and the main p-well tap fault fails LVS as it must. It signs off (SIGNOFF
PASS). `signoff run signoff/clock_phases.toml` judges the routed clock macro alone: both DRC
decks and LVS against `cells/clock_phases.sp` pass, and its own rows, the non-overlap gap of
0.5 ns or more, are met with 1.89, 3.16 and 1.47 ns at the falling clk edge and 1.65, 2.75 and
1.27 ns at the rising edge (tt, slow_cold, fast_hot). It signs off too. In
`signoff/tubhold.toml` the four planted faults (the dummy at the inner device's width, the
middle node tied to vss in hold, C_C shrunk tenfold, the NAND feedback taken from the first
inverter of each delay chain) each fail their row, and the configuration ends SIGNOFF OPEN, every miss being on the
pending list.

One row misses. Stress is over 2.1 V only in the kit cells of clock_phases, 2.206, 2.215 and
2.205 V at tt, slow_cold and fast_hot and 1.98 V, in the NAND inside the phase AND gates and in
the release latch at a disable. Four recorded attempts (delay cells replaced by inverter
chains, NAND inputs reordered, NAND latches in place of the flip-flop) and the analysis in the
design notes (Cells against the pair limit) leave it out of reach with the kit's standard
cells. The stress sequence includes 1 ns full-scale vin edges inside a track, and the core's
three blocks are within the row at every corner in the same run: bootstrap_main 2.077 to
2.089 V, switch_pair 2.064 to 2.084 V and bootstrap_dummy 2.044 to 2.069 V extracted, and
2.046 to 2.076 V for the three blocks on the schematic with the drawn wiring
(`signoff/schematic.toml`). The copy switch was at 2.24 to 2.26 V on the falling edge before
it was widened to 16 um and its gate coupled to g_main (design notes, Input edges inside a
track). The generators' turn-off order costs linearity at slow_cold (thd -66.2 dB), because
g_main drifts before its fall at the top of the range (design notes, Device stress at
1.98 V). Droop, which the single switch missed by its 3.0 fF from vin to vout, is met with the
series pair, whose core carries 0.062 fF.

Figures of the plan's budgets that are not locked rows are printed by the benches, unlocked,
in the same run (extracted core, routed macro). Where two benches print a figure, both are
given (pedestal with DC levels / thd with the sine).

| Figure | Budget | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| boost ratio beta1, lowest Vgs / VDD | 0.95 or more at slow_cold | 0.953 / 0.955 | 0.952 / 0.953 | 0.950 / 0.953 |
| main pair Ron at 0.1 and 1.7 V (pedestal) | 250 ohm or less at slow_cold, flat within 10% | 209 and 213 ohm | 215 and 221 ohm | 200 and 202 ohm |
| signal-dependent delay, spread plus Ron term (pedestal) | 45 ps or less | 38.5 ps | 84.1 ps | 33.0 ps |
| sampling-instant spread | 20 ps or less | 34 / 34 ps | 78 / 96 ps | 30 / 29 ps |
| copy loss epsilon, slope of vcopy's loss against the held level (model bench's fit) | 2% or less | 2.08% | 1.91% | 2.26% |
| copy error at the clock edge (thd) | 5 mV or less | 0.83 mV | 1.08 mV | 0.66 mV |
| mid against vcopy at the held sample (pedestal) | 2 mV or less | 0.0002 mV | 0.044 mV | 0.0001 mV |
| hold-node leakage (droop) | 1 nA or less at fast_hot | 0.14 nA | 0.09 nA | 0.19 nA |
| pedestal variation | 0.5 mV or less | 0.380 mV | 0.413 mV | 0.479 mV |
| pedestals at 0.1, 0.9, 1.7 V agree within | 0.4 mV | 0.38 mV | 0.41 mV | 0.48 mV |
| constant pedestal | 8 mV or less | -4.5 mV | -3.1 mV | -6.4 mV |
| switch_pair's worst device pair at 1.98 V (stress) | 2.0 V or less | 2.08 V | 2.08 V | 2.06 V |

The copy loss in hold is a constant 3.8 to 5.7 mV plus the slope above (the model bench's fit
in the same run). The pedestal bench prints the loss of vcopy from 1.5 to 8 ns after the edge
as a share of the held level, largest at 0.1 V, 13.4%, 10.3% and 11.1% at tt, slow_cold and
fast_hot. At tt and slow_cold that window opens before the copy switch does (1.73 and 2.92 ns
after the edge), so it also counts the copy switch's own charge on C_C. The Ron term is the
pair's Ron spread times 1.06 pF, and the leakage is the slope of vout from 30 to 108 ns of the
droop bench's hold times the same 1.06 pF. Every budget over its
bound is on the pending list with its cause. The crossings of the ranges (`make crossings`)
were run outside CI on this tree. The reltol check (`make reltol-check`) and
the pedestal terms at fast_hot (`make pedestal-terms`) were run outside CI on earlier trees
and not repeated for this one. The figures and commands of all three are in the design notes.

## Sign-off

The project needs the `signoff` command (installed on the design machines, read
`signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed is on the pending list, `signoff/pending`, which CI prints.
There are four configurations:

- `signoff/tubhold.toml` (kind models) runs every bench of the whole circuit on the extracted
  core and judges the specification's rows. The locked limits are
  `signoff/tubhold.limits.toml`, an equal copy of the locked file. The project adds its own
  rows (p-well forward bias against the deep n-well, at most 0.3 V, in the stress bench at
  1.62 V and 1.98 V and in the startup bench, and the hold isolation, at most 0.1 fF from vin
  to vout in the core as the droop run's own netlist carries it), and planted faults that
  widen the dummy and tie the pair's middle node to vss in hold.
- `signoff/core.toml` (kind analog) judges the drawn core alone: DRC in both decks, LVS, its
  boost-ratio row on `benches/core_alone.sp`, and a planted fault that drops the main
  p-well's tap.
- `signoff/clock_phases.toml` (kind analog) judges the routed clock macro alone: DRC in both
  decks, LVS of the flow's GDS against `cells/clock_phases.sp`, and its own rows, a
  non-overlap gap of 0.5 ns or more at both clk edges on `benches/clock_phases.sp`.
- `signoff/schematic.toml` (kind models) runs the stress bench on the core's schematic, with
  the wiring of the drawn core between the core's own nets as plain capacitors
  (`build/estimates/core_schematic.sp`, written by `make layout`), beside the routed clock
  macro as extracted. It holds the specification's 2.1 V to the whole circuit and, as project
  rows, to each of the core's three blocks. Wiring to nets inside a block (the boost caps' top
  plates, gp, g_bi) is not carried.

The models configuration runs no DRC or LVS, so each drawn cell is judged in its own analog
configuration, and every bench of `signoff/tubhold.toml` simulates both drawn cells as
extracted. `signoff/tubhold.toml` also holds the behavioural model's bench (`model`, which
fits the model from block runs of the extracted core and compares its pedestal with the
transistors' at each corner), the logic bench (`logic`, the RTL and the model in Icarus with
the routed macro's delays), the flow (`flow`) and two more planted faults: C_C shrunk
tenfold, aimed at the model's own pedestal variation, and the NAND feedback taken from the
first inverter of each delay chain, aimed at the logic bench.

The benches simulate Magic's extraction of the core with one correction. For a transistor
whose source and drain are one net (the dummy), Magic gives one finger a source junction as
large as the whole vout diffusion of the main pair and the dummy together, and the other
fingers none. `layout/extracted.py` gives each such finger's source the junction of its own
drain, as the symmetric row draws it, and changes nothing else; both configurations name the
result as the core's `extracted` netlist, which signoff checks against the schematic and
against Magic's capacitance. On the first extracted core Magic's figure gave 5.58 mV of
pedestal variation at tt where the mended netlist gave 0.885 mV (design notes).

The models configuration does not check by itself that a bench's corner is real, that a block
is transistors or that a figure comes from a simulation. We check these as follows. Every deck
carries no model, temperature or supply of its own, so the sign-off command supplies the
kit's corner section, `.temp` and `vdd` and refuses a run at another temperature.
`tests/test_cells.py` reads the IP's netlists and fails on anything other than a kit device,
one of our own cells or an estimate (plain C and D, in `tubhold.sp` and `wells.sp`), on an
`m=`, and on a MOSFET without junction areas. Each figure is printed by a `post` script that
reads the raw file written by that run, and fails when the file or a vector is missing.

## Commands

| Command | What it does |
|---|---|
| `make test` | installs the package with its test extra, runs pytest, builds the layout and its netlist, then `signoff run` on every configuration in `signoff/` |
| `make run` | installs, builds the layout, simulates the whole circuit at tt (the function bench) and prints its held samples against the input |
| `make flow` | runs the stock OpenROAD flow on `rtl/clock_phases.sv` (`flow/flow.py`) and writes the routed macro `build/gds/clock_phases.gds` with its ports labelled, and its SDF at the slow and fast corners in `build/sdf/` |
| `make layout` | writes `build/gds/core.gds` with `$PYTHON_EXE` (klayout.db), checks that the p-well estimates of `cells/wells.sp` follow the drawn wells, extracts the core with `signoff extract`, writes the mended netlist `build/extracted/core_drawn.spice` and the core's schematic with its wiring as estimates, `build/estimates/core_schematic.sp` |
| `make picture` | writes `doc/core.png` and `doc/clock_phases.png` from the built GDS files |
| `make crossings` | outside CI: the clock_phases, core_alone and pedestal benches at four corners beyond the sign-off three |
| `make reltol-check` | outside CI: the pedestal bench at reltol 1e-5 at the three corners |
| `make pedestal-terms` | outside CI: the pedestal bench at fast_hot, then once more with each term of the core taken out |
| `make model-spectrum`, `make model-thd-amplitude`, `make model-thd-frequency` | outside CI: the model's 1024-sample spectrum and its THD against amplitude and frequency, CSV files in `build/model/` |
| `make compare` | outside CI: the pedestal of tubhold, of its core with the dummy idle and of a transmission gate, in one run (`doc/compare.png`) |
| `make kickback`, `make energy`, `make noise`, `make droop-levels` | outside CI: the datasheet's input kickback, energy per sample, kT/C noise estimate and droop against the held level |
| `make plots` | outside CI: the datasheet's plots from built runs (needs the model's CSV files first) |

`.ci/run` installs what it needs, runs `make test`, prints `signoff/pending` and its own wall
time. A bench can be run alone while designing, for example
`signoff sim signoff/tubhold.toml pedestal --corner slow_cold`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | input | 0.1 to 1.7 V | analog input, driven from 100 ohm |
| vout | output | 0.1 to 1.7 V | hold node, loaded by the comparator input pair |
| clk | input | CMOS | 5 MHz, high for 90 ns (track), low for 110 ns (hold) |
| en | input | CMOS | high runs, released at a rising clk edge; low stops the phases and holds every p-well at vss |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | |

## Operating rules

| Rule | Reason |
|---|---|
| en stays low until vdd is within 1.62 to 1.98 V (the chip's power-on reset drives it) | a p-well that follows vin must never sit more than 0.3 V above its deep n-well, which is on vdd |
| vin may be present while vdd ramps, but only with en low | the same |
| clk stays low for at most 10 us while en is high | vout and vcopy leak apart in a long hold, and the dummy's gate-to-drain voltage grows with that difference |
| vin stays within 0.1 to 1.7 V while en is high | the specified range |

## How it works

At the falling clk edge trk_b rises and pulls g_bi, the gate of the bottom-plate input device
of the main generator, to ground. The bottom plate is then cut from vin before anything moves.
At high inputs the gate drive is still on in this window, so g_bi's pull-down also takes the
boost capacitor and g_main down a little (0.09 V at 1.7 V at slow_cold, design notes). An
inverter chain later (1.47 ns at slow_cold in a pedestal run of the extracted core) smp_b
turns on the 5 V g_main pull-down, and g_main falls as a ramp,
dragging the floating boost capacitor down with it. Both devices of the main pair and the copy
switch open together (the sampling instant, 1.73 ns after the clk edge at tt in the pedestal bench of the
CI run named under Results, extracted core). After the non-overlap
gap rel_main returns the main and copy p-wells to vss, and hld lifts the dummy's p-well to
vcopy and its gate to VDD + vcopy. The same gate turns on the middle-node switch, which ties
the pair's middle node (with its 0.41 pF cap) to vcopy, so a step on vin during the hold
reaches only nodes that C_C holds. At the rising clk edge the order is reversed: the dummy and
the middle node are released first, then the main generator boosts g_main to VDD + vin and the
main p-well follows vin. The copy switch's gate, g_copy, follows g_main through a slow limiter,
so that vcopy keeps up on C_C at a track start, and through a 0.13 pF coupling cap, so that it
follows g_main's edges when vin moves fast inside a track.

## Folder layout

| Folder | Contents |
|---|---|
| rtl/ | `clock_phases.sv`, the clock logic as the kit cells that `cells/clock_phases.sp` instantiates |
| flow/ | the stock flow's settings, SDC and hooks, `flow.py` that runs it, and `label.py` that labels the routed GDS's ports |
| model/ | `tubhold.sv`, the real-number model, `fit.py` that takes its parameters from block runs, `bench.py` (the model bench) and `records.py` (the long records) |
| cells/ | one hand-written SPICE subcircuit a block, except the inverter chains of `clock_phases.sp` (and of `rtl/clock_phases.sv`), which `chains.py` types; `core.sp` joins the three drawn blocks, `tubhold.sp` is the top level with its wire estimates, `wells.sp` the p-well junction estimates |
| layout/ | `core.py` draws the core, `wells.py` holds `cells/wells.sp` to its p-wells, `extracted.py` mends Magic's netlist, `estimates.py` writes the core's schematic with the extracted wiring, `magic.toml` names the core for `signoff extract`, `picture.py` draws the layout pictures |
| benches/ | ngspice testbenches, one a figure, sharing `harness.inc`; `core_alone.sp` drives the core alone; `model/` the model's block runs, `logic/` the SystemVerilog logic bench and reset test; `crossings/`, `compare/` and `datasheet/` the configurations of runs outside CI |
| tubhold/ | Python measurement code run as `python3 -m tubhold FIGURE FILE` after each bench |
| tests/ | pytest tests of the measurement code, the netlists and `layout/extracted.py`, with hand-written cases in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | the four configurations, the locked limits and the pending list |
| doc/ | the datasheet, the model's page, the design review table, the design notes, and the plots and layout picture (`make plots`, `make compare`, `make picture`) |

## Notes on the kit and tools

- The kit's `pw2dn` parasitic diode stops ngspice's transient, so the p-well junction estimates carry the kit's junction parameters in two parts: the zero-bias capacitance as a plain capacitor that follows the corner, and the conduction on a level-1 diode (see the design notes).
- `sky130_fd_sc_hd__dlygate4sd3_1` fails ngspice's model check at ss, and the middle stages of `clkdlybuf4s50_1` swing past both rails at a sharp input edge, so the delay chains of clock_phases are `inv_1` stages.
- Besides `signoff`, ngspice, Magic and netgen, the project needs the stock OpenROAD flow in `$FLOW_HOME` (with openroad, yosys and klayout) for `make flow`, and Icarus Verilog (`iverilog`, `vvp`) for the model and the logic bench; `.ci/run` stops with a message when one is missing. The flow's own `make lvs` is not used: LVS of both drawn cells goes through Magic and netgen in signoff.
- The kit's Verilog cell models carry no delay unless compiled without `FUNCTIONAL` and with `-gspecify`, so the logic bench annotates the routed macro's SDF; the model's own runs use the plain functional models, where the clock cells switch at the clk edge itself.
