# DATASHEET CURVES
# Supply rejection, loop gain and load step from their benches on the extracted core, and the
# model's calibrated output error. Each figure names the command that made its data and the
# commit it was made on.

PYTHON ?= python3
SIGNOFF ?= signoff
PLOT_CORES := 3

PSRR_SIM := signoff/odila.toml psrr --corner tt,ss_cold,ff_cold --samples 0 --at vdd=1.62 --at esr=0.1
PSRR_RUNS := build/signoff/odila.sim.psrr/spec/psrr
LOOP_SIM := signoff/odila.toml loop --corner tt --samples 0 --at iload=10u,2m --at vdd=1.8 --at esr=0.1
LOOP_RUNS := build/signoff/odila.sim.loop/spec/loop
LOADSTEP_SIM := signoff/odila.toml loadstep --corner tt --samples 0 --at esr=0.1
LOADSTEP_RUNS := build/signoff/odila.sim.loadstep/spec/loadstep
MODEL_SIM := signoff/odila.toml model --corner tt,ss_cold,ss_hot,ff_cold
MODEL_RUNS := build/signoff/odila.sim.model/spec/model

# Read once, at the first recipe line, so that a figure written early does not mark the later ones dirty.
PLOT_COMMIT = $(eval PLOT_COMMIT := $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain),-dirty))$(PLOT_COMMIT)
PLOT_CURVES = $(PYTHON) scripts/plot_curves.py --commit $(PLOT_COMMIT)

.PHONY: plots

plots: gds
	$(SIGNOFF) sim -j $(PLOT_CORES) $(PSRR_SIM)
	$(PLOT_CURVES) --run "signoff sim $(PSRR_SIM), extracted core" psrr doc/psrr.png \
	    tt=$(PSRR_RUNS)/tt_esr_0.1_vdd_1.62/psrr.txt \
	    ss_cold=$(PSRR_RUNS)/ss_cold_esr_0.1_vdd_1.62/psrr.txt \
	    ff_cold=$(PSRR_RUNS)/ff_cold_esr_0.1_vdd_1.62/psrr.txt
	$(SIGNOFF) sim -j $(PLOT_CORES) $(LOOP_SIM)
	$(PLOT_CURVES) --run "signoff sim $(LOOP_SIM), extracted core" loop doc/loop.png \
	    "10 uA=$(LOOP_RUNS)/tt_esr_0.1_iload_10u_vdd_1.8/loop.txt" \
	    "2 mA=$(LOOP_RUNS)/tt_esr_0.1_iload_2m_vdd_1.8/loop.txt"
	$(SIGNOFF) sim -j $(PLOT_CORES) $(LOADSTEP_SIM)
	$(PLOT_CURVES) --run "signoff sim $(LOADSTEP_SIM), extracted core" loadstep doc/loadstep.png \
	    $(LOADSTEP_RUNS)/tt_esr_0.1/loadstep.txt
	$(SIGNOFF) sim -j $(PLOT_CORES) $(MODEL_SIM)
	$(PLOT_CURVES) --run "signoff sim $(MODEL_SIM), model fitted to the extracted core" model doc/model.png \
	    tt=$(MODEL_RUNS)/tt/draws.txt ss_cold=$(MODEL_RUNS)/ss_cold/draws.txt \
	    ss_hot=$(MODEL_RUNS)/ss_hot/draws.txt ff_cold=$(MODEL_RUNS)/ff_cold/draws.txt
