# tubhold: tests, sign-off and a quick run at the typical corner
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_PYTHON ?= $(PYTHON_EXE)
FUNCTION_RUN := build/signoff/tubhold.sim.function/spec/function/tt

.PHONY: all install layout flow picture test pytest signoff run crossings reltol-check pedestal-terms

all: test

# the measurement package with its test extra, so that a fresh machine needs nothing else
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

# the drawn core, from its script (klayout.db lives in the kit tools' Python), a check that the
# p-well estimates of cells/wells.sp follow it, and the netlist that the benches simulate:
# Magic's extraction with the dummy's junctions mended
layout: build/extracted/core_drawn.spice

build/extracted/core_drawn.spice: build/gds/core.gds layout/extracted.py layout/magic.toml layout/wells.py $(wildcard cells/*.sp)
	$(LAYOUT_PYTHON) layout/wells.py cells/wells.sp
	signoff extract layout/magic.toml core
	$(PYTHON) layout/extracted.py build/extracted/core.spice $@

build/gds/core.gds: layout/core.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: it must name a Python with klayout.db"; exit 1; }
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/core.py core $@

# clock_phases through the stock OpenROAD flow: build/gds/clock_phases.gds with its ports
# labelled, build/sdf/clock_phases_{slow,fast}.sdf and the flow's figures
flow:
	$(PYTHON) flow/flow.py

# the layout picture of the README, written by layout/picture.py from the built GDS
picture: build/gds/core.gds
	$(LAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core.png 1400

test: pytest layout flow signoff

pytest: install
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN (exit 0) means every miss is on signoff/pending
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

# the whole circuit at tt: figures, then held samples against the input
run: install layout
	signoff sim signoff/tubhold.toml function --corner tt
	$(PYTHON) -m tubhold table $(FUNCTION_RUN)/function.raw

# outside CI: each block's shortest bench at the crossings of the ranges, extracted core
CROSSINGS := ss_cold_high ff_hot_low ss_cold_passives_low ff_hot_passives_high
crossings: install layout
	@for corner in $(CROSSINGS); do \
		signoff sim benches/crossings/crossings.toml clock_phases core_alone pedestal \
			--corner $$corner --out build/crossings/$$corner || exit $$?; \
	done

# outside CI: the pedestal bench at reltol 1e-5, against the 1e-4 of every other run
reltol-check: install layout
	signoff sim signoff/tubhold.toml pedestal -D reltol=1e-5 --corner tt,slow_cold,fast_hot --out build/reltol

# outside CI: the pedestal bench at fast_hot on the extracted core, then once more with each
# term of the core taken out (tubhold/terms.py)
TERMS_CORNER ?= fast_hot
pedestal-terms: install layout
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
