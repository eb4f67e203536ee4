# tubhold: tests, sign-off and a quick run at the typical corner
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FUNCTION_RUN := build/signoff/tubhold.sim.function/spec/function/tt
PROBES := $(PYTHON) -m tubhold.probes --top cells/tubhold.sp --cells cells --kit-cells '$(KIT_CELLS)' \
	--instance "xdut vin vout clk en vdd_ip 0"

.PHONY: all test pytest signoff run probes probes-check

all: probes

test: pytest probes-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN (exit 0) means every miss is on signoff/pending
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

# stress probe table, typed out from the netlists
probes: benches/stress_devices.csv

benches/stress_devices.csv: cells/*.sp tubhold/probes.py
	$(PROBES) --out $@

probes-check:
	@mkdir -p build
	$(PROBES) --out build/stress_devices.csv
	@tail -n +2 benches/stress_devices.csv > build/stress_devices.committed
	@tail -n +2 build/stress_devices.csv > build/stress_devices.fresh
	@cmp -s build/stress_devices.committed build/stress_devices.fresh || \
		{ echo "benches/stress_devices.csv is out of date: run make probes"; exit 1; }

# the whole circuit at tt: figures, then held samples against the input
run:
	signoff sim signoff/tubhold.toml function --corner tt
	$(PYTHON) -m tubhold table $(FUNCTION_RUN)/function.raw
