# tubhold: tests, sign-off and a quick run at the typical corner
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_PYTHON ?= $(PYTHON_EXE)
FUNCTION_RUN := build/signoff/tubhold.sim.function/spec/function/tt

.PHONY: all install layout flow picture test pytest signoff run crossings reltol-check pedestal-terms \
	install-plot compare kickback energy noise droop-levels plots

all: test

# the measurement package with its test extra, so that a fresh machine needs nothing else
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

# the drawn core, from its script (klayout.db lives in the kit tools' Python), a check that the
# p-well estimates of cells/wells.sp follow it, the netlist that the benches simulate (Magic's
# extraction with the dummy's junctions mended), and the core's schematic with that wiring as
# estimates, which signoff/schematic.toml simulates
layout: build/extracted/core_drawn.spice

build/extracted/core_drawn.spice: build/gds/core.gds layout/extracted.py layout/estimates.py layout/magic.toml layout/wells.py $(wildcard cells/*.sp)
	$(LAYOUT_PYTHON) layout/wells.py cells/wells.sp
	signoff extract layout/magic.toml core
	$(PYTHON) layout/extracted.py build/extracted/core.spice $@
	@mkdir -p build/estimates
	$(PYTHON) layout/estimates.py $@ cells/core.sp build/estimates/core_schematic.sp

build/gds/core.gds: layout/core.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: it must name a Python with klayout.db"; exit 1; }
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/core.py core $@

# clock_phases through the stock OpenROAD flow: build/gds/clock_phases.gds with its ports
# labelled, build/sdf/clock_phases_{slow,fast}.sdf and the flow's figures
# flow always reruns (CI and the logic fault's copy); the runs outside CI take the built macro
flow:
	$(PYTHON) flow/flow.py

CLOCK_GDS := build/gds/clock_phases.gds
$(CLOCK_GDS): rtl/clock_phases.sv $(wildcard flow/*)
	$(PYTHON) flow/flow.py

# the layout pictures of the README and the datasheet, written by layout/picture.py from the built GDS
picture: build/gds/core.gds $(CLOCK_GDS)
	$(LAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core.png 1400
	$(LAYOUT_PYTHON) layout/picture.py $(CLOCK_GDS) doc/clock_phases.png 600

test: pytest layout flow signoff

pytest: install
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN (exit 0) means every miss is on signoff/pending
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

# the whole circuit at tt: figures, then held samples against the input
run: install layout $(CLOCK_GDS)
	signoff sim signoff/tubhold.toml function --corner tt
	$(PYTHON) -m tubhold table $(FUNCTION_RUN)/function.raw

# outside CI: each block's shortest bench at the crossings of the ranges, extracted core
CROSSINGS := ss_cold_high ff_hot_low ss_cold_passives_low ff_hot_passives_high
crossings: install layout $(CLOCK_GDS)
	@for corner in $(CROSSINGS); do \
		signoff sim benches/crossings/crossings.toml clock_phases core_alone pedestal \
			--corner $$corner --out build/crossings/$$corner || exit $$?; \
	done

# outside CI: the pedestal bench at reltol 1e-5, against the 1e-4 of every other run
reltol-check: install layout $(CLOCK_GDS)
	signoff sim signoff/tubhold.toml pedestal -D reltol=1e-5 --corner tt,slow_cold,fast_hot --out build/reltol

# outside CI: the pedestal bench at fast_hot on the extracted core, then once more with each
# term of the core taken out (tubhold/terms.py)
TERMS_CORNER ?= fast_hot
pedestal-terms: install layout $(CLOCK_GDS)
	signoff sim signoff/tubhold.toml pedestal --corner $(TERMS_CORNER) --out build/terms/run
	$(PYTHON) -m tubhold terms build/terms/run --out build/terms/edits --jobs 4

# outside CI: long records on the behavioural model at its tt fit, CSV files in build/model
.PHONY: model-spectrum model-thd-amplitude model-thd-frequency
model-spectrum:
	$(PYTHON) model/records.py spectrum --out build/model

model-thd-amplitude:
	$(PYTHON) model/records.py thd-amplitude --out build/model

model-thd-frequency:
	$(PYTHON) model/records.py thd-frequency --out build/model

# outside CI: the datasheet's runs and plots, extracted core unless a deck says otherwise
DATASHEET := benches/datasheet/datasheet.toml
DATASHEET_CORNERS := tt slow_cold fast_hot

install-plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[plot]"

# pedestal of the IP, the IP with hld held low and a transmission gate, in one run at tt
compare: install-plot layout $(CLOCK_GDS)
	signoff sim benches/compare/compare.toml gate_ron compare --corner tt --out build/compare/run
	$(PYTHON) -m tubhold compare build/compare/run/spec/compare/tt/compare.raw --skip 1 --csv build/compare/compare.csv
	$(PYTHON) -m tubhold.plots --only compare

# charge drawn from vin in the first 40 ns of track, second period at each level
kickback: install layout $(CLOCK_GDS)
	signoff sim $(DATASHEET) kickback --corner tt --out build/datasheet/kickback_tt
	$(PYTHON) -m tubhold kickback build/datasheet/kickback_tt/spec/kickback/tt/kickback.raw \
		--periods 2,4,6,8,10,12,14,16,18 --csv build/datasheet/kickback.csv

# supply energy per period, and the power bench's mean power as its cross-check
energy: install layout $(CLOCK_GDS)
	signoff sim $(DATASHEET) energy --corner tt --out build/datasheet/energy_tt
	$(PYTHON) -m tubhold energy build/datasheet/energy_tt/spec/energy/tt/energy.raw \
		--vdd 1.8 --first 2 --count 10 --csv build/datasheet/energy.csv
	signoff sim signoff/tubhold.toml power --corner tt --out build/datasheet/power_tt

# track noise of the switch pair, one corner at a time
noise: install layout $(CLOCK_GDS)
	@for corner in $(DATASHEET_CORNERS); do \
		signoff sim $(DATASHEET) noise --corner $$corner --out build/datasheet/noise_$$corner || exit $$?; \
	done

# droop against the held level, one corner at a time
DROOP_LEVELS := $(foreach corner,$(DATASHEET_CORNERS),build/datasheet/droop_levels_$(corner)/spec/droop_levels/$(corner)/droop_levels.raw)
droop-levels: install $(DROOP_LEVELS)
	@for corner in $(DATASHEET_CORNERS); do \
		$(PYTHON) -m tubhold droop-levels build/datasheet/droop_levels_$$corner/spec/droop_levels/$$corner/droop_levels.raw \
			--skip 1 --levels 9 --csv build/datasheet/droop_levels_$$corner.csv || exit $$?; \
	done

# the plots of doc/datasheet.rst from built runs; the model's CSVs come from its own targets
PLOT_RUNS := $(foreach corner,$(DATASHEET_CORNERS),build/plots/pedestal_$(corner)/spec/pedestal/$(corner)/pedestal.raw) \
	build/plots/thd_tt/spec/thd/tt/thd.raw build/datasheet/droop_levels_tt/spec/droop_levels/tt/droop_levels.raw
plots: install-plot $(PLOT_RUNS)
	$(PYTHON) -m tubhold.plots --only pedestal,spectrum,thd_sweeps,droop_levels

BENCH_INPUTS := build/extracted/core_drawn.spice $(CLOCK_GDS) benches/harness.inc $(wildcard cells/*.sp)

define bench_run
$(1)/spec/$(2)/$(3)/$(2).raw: $(4) $(5) $(BENCH_INPUTS)
	signoff sim $(4) $(2) --corner $(3) --out $(1)
endef
$(foreach corner,$(DATASHEET_CORNERS),$(eval $(call bench_run,build/plots/pedestal_$(corner),pedestal,$(corner),signoff/tubhold.toml,benches/pedestal.sp)))
$(foreach corner,$(DATASHEET_CORNERS),$(eval $(call bench_run,build/datasheet/droop_levels_$(corner),droop_levels,$(corner),$(DATASHEET),benches/datasheet/droop_levels.sp)))
$(eval $(call bench_run,build/plots/thd_tt,thd,tt,signoff/tubhold.toml,benches/thd.sp))
