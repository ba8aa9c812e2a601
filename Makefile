PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all build run test pytest signoff pending plots clean

all: build

include mk/gmid.mk
include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

build: logic gmid gds

# START-UP AT TYPICAL
# The picture goes under build/ so that a fresh clone stays clean. make run STARTUP_PNG=doc/startup.png
# refreshes the datasheet's copy.
STARTUP_RUNS := build/signoff/odila.sim.startup/spec/startup
STARTUP_PNG ?= build/startup.png

run: logic gds
	$(SIGNOFF) sim signoff/odila.toml startup --corner tt --samples 0 --at sink=0,1
	$(PYTHON) scripts/plot_startup.py $(STARTUP_RUNS)/tt_sink_0.0/startup.txt $(STARTUP_RUNS)/tt_sink_1.0/startup.txt $(STARTUP_PNG)

# WHAT CI RUNS
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole, and one that fails fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic gds
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
