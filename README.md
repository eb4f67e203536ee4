# tubhold

tubhold is a rail-to-rail bootstrapped track-and-hold in SKY130 at 1.8 V. It is the sampling
front end of a 10-bit SAR ADC at 5 MS/s in a wearable ECG and PPG chip, and it samples the
input onto a 1 pF MIM capacitor through a thin-oxide NMOS whose gate is lifted to VDD + vin
while tracking. A half-width dummy on the hold node is driven by a second bootstrap generator
whose input is a copy of the sampled voltage, so the dummy takes back the main switch's
channel charge and gate feedthrough at every input level. This is the clock-boost,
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
               |                            |  copy cap C_C   |--------------->|  main switch vin->vout |------>|  (bench load)   |
               |      rel_main, rel_dummy   |  boost cap C_B2 | g_dummy, vcopy |  dummy W/2 on vout     |       +-----------------+
               +--------------------------->+-----------------+                |  hold cap C_H          |
                                                    ^ vin                      +------------------------+
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, MIM
bottom plates and p-well junctions), made by `signoff run signoff/tubhold.toml` inside `.ci/run` on a
fresh clone of this tree on 2026-12-24. Nothing is drawn yet, so no figure comes from an extracted layout or from
the model. The specification holds several rows on extracted transistors, and until the core
is drawn the sign-off command judges them on the schematic.
A row marked pending is on `signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Function error (tt alone) | 20 mV max | 2.78 mV |  |  | met (schematic) |
| Function error | 20 mV max | 2.78 mV | 1.64 mV | 3.61 mV | met (schematic) |
| THD, 1.6 Vpp near Nyquist | -62 dB max | -80 dB | -79 dB | -77.6 dB | met (schematic) |
| THD, stretch (tt) | -70 dB max | -80 dB |  |  | met (schematic, stretch, gates nothing) |
| Pedestal variation, 0.1 to 1.7 V | 0.8 mV max | 0.429 mV | 0.206 mV | 0.708 mV | met (schematic) |
| Pedestal mismatch sigma, 30 samples (tt) | 0.3 mV max | 0.0719 mV |  |  | met (schematic) |
| Settling error 80 ns after a full-scale step | 0.8 mV max | 0.0001 mV | 1e-05 mV | 0.008 mV | met (schematic) |
| Droop over 100 ns of hold | 0.4 mV max | 0.014 mV | 0.01 mV | 0.0778 mV | met (schematic) |
| Largest 1.8 V device pair at 1.98 V | 2.1 V max | 2.42 V | 2.48 V | 2.41 V | pending |
| Power (tt) | 60 uW max | 9.43 uW |  |  | met (schematic) |
| Start-up | 2 cycles max | 1 | 1 | 1 | met (schematic) |
| P-well forward bias, stress at 1.62 and 1.98 V (project row) | 0.3 V max | 0.228 V | 0.435 V | 0.101 V | pending |
| P-well forward bias, start-up (project row) | 0.3 V max | 0.228 V | 0.435 V | 0.101 V | pending |
| Model against extracted pedestal | 0.2 mV max | | | | pending, no model or layout yet |
| Logic bench failures | 0 | | | | pending, no logic yet |
| Reset test unknowns | 0 | | | | pending, no logic yet |
| Flow routing violations | 0 | | | | pending, no flow yet |
| Flow setup slack | 0 ns min | | | | pending, no flow yet |
| Flow hold slack | 0 ns min | | | | pending, no flow yet |

The stress row holds the largest of the six terminal-pair voltages of every 1.8 V MOSFET of the
IP, clock_phases included, at 1.98 V. Both misses behind it are described in the design notes.
The p-well rows miss only at the first instant of the supply ramp at slow_cold, when vdd is 0
and nothing can hold the wells.

Figures of the plan's budgets that are not locked rows are printed by the benches, unlocked,
in the same run (schematic). Where two benches print a figure, both are given (pedestal with DC
levels / thd with the sine).

| Figure | Budget | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| boost ratio beta1, lowest | 0.95 or more | 0.967 / 0.968 | 0.970 / 0.971 | 0.962 / 0.964 |
| copy loss epsilon, largest share | 2% or less | 11% / 11% | 11% / 12% | 14% / 13% |
| copy error at the clock edge (thd) | 5 mV or less | 2.9 mV | 3.3 mV | 2.8 mV |
| sampling-instant spread | 20 ps or less | 17 / 21 ps | 38 / 34 ps | 18 / 18 ps |

The largest share of epsilon falls at the 0.1 V level, where a loss of about 10 mV that does
not scale with the input dominates. Read from the record of `signoff sim signoff/tubhold.toml pedestal --corner tt` (the
same circuit at tt), the loss grows by about 27 mV per volt above that, a share of 2.7%. Both are over the 2% budget. The
spread misses its budget at slow_cold and with the sine at tt. Both misses are on the
pending list. The constant pedestal (budget 8 mV) is -2.6 mV at tt, -1.6 mV at
slow_cold and -3.3 mV at fast_hot.

## Sign-off

The project needs the `signoff` command (installed on the design machines, read
`signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed is on the pending list, `signoff/pending`, which CI prints.
The locked limits are `signoff/tubhold.limits.toml`, an equal copy of the locked file. The
project adds its own rows in `signoff/tubhold.toml` (p-well forward bias against the deep
n-well, at most 0.3 V, in the stress bench at 1.62 V and 1.98 V and in the startup bench).

The configuration is of kind models, which does not check by itself that a bench's corner is
real, that a block is transistors or that a figure comes from a simulation. We check these as
follows. Every deck carries no model, temperature or supply of its own, so the sign-off
command supplies the kit's corner section, `.temp` and `vdd` and refuses a run at another
temperature. `tests/test_cells.py` reads the IP's netlists and fails on anything other than a
kit device, one of our own cells or a top-level estimate (plain C and D), on an `m=`, and on a
MOSFET without junction areas. Each figure is printed by a `post` script that reads the raw
file written by that run, and fails when the file or a vector is missing.

## Commands

| Command | What it does |
|---|---|
| `make test` | pytest on the measurement code, a check that the stress probe table is up to date, then `signoff run` on every configuration in `signoff/` |
| `make run` | simulates the whole circuit at tt (the function bench) and prints its held samples against the input |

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
One delay cell later smp_b turns on the 5 V g_main pull-down, and g_main falls as a ramp,
dragging the floating boost capacitor down with it. The main switch and the copy switch open
together (the sampling instant, about 1.2 ns after the clk edge at tt). After the non-overlap
gap rel_main returns the main and copy p-wells to vss, and hld lifts the dummy's p-well to
vcopy and its gate to VDD + vcopy. At the rising clk edge the order is reversed: the dummy is
released first, then the main generator boosts g_main to VDD + vin and the main p-well follows
vin.

## Folder layout

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `tubhold.sp` is the top level with its estimates |
| benches/ | ngspice testbenches, one a figure, sharing `harness.inc`; `stress_devices.csv` is generated by `make probes` |
| tubhold/ | Python measurement code run as `python3 -m tubhold FIGURE FILE` after each bench |
| tests/ | pytest tests of the measurement code and the netlists, with hand-written cases in `tests/cases/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

## Notes on the kit and tools

- The kit's `pw2dn` parasitic diode stops ngspice's transient, so the p-well junction estimates carry the kit's junction parameters in two parts: the zero-bias capacitance as a plain capacitor that follows the corner, and the conduction on a level-1 diode (see the design notes).
- `sky130_fd_sc_hd__dlygate4sd3_1` fails ngspice's model check at ss, so the delay cells are `clkdlybuf4s50_1`.
