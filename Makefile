# tubhold: tests, sign-off and a quick run at the typical corner
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_RUN := build/signoff/tubhold.sim.function/spec/function/tt

.PHONY: all install test pytest signoff run

all: test

# the measurement package with its test extra, so that a fresh machine needs nothing else
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

test: pytest signoff

pytest: install
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN (exit 0) means every miss is on signoff/pending
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

# the whole circuit at tt: figures, then held samples against the input
run: install
	signoff sim signoff/tubhold.toml function --corner tt
	$(PYTHON) -m tubhold table $(FUNCTION_RUN)/function.raw
