# GM/ID TABLES

PYTHON ?= python3
GMID_DIR := build/gmid
GMID_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
GMID_CORNERS := tt ss_cold ss_hot ff_cold
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),$(GMID_DIR)/$(device)_$(corner).csv))

.PHONY: gmid

gmid: $(GMID_TABLES)

# One script call runs every sweep with one ngspice job a core, whatever make's own -j is.
$(GMID_TABLES) &: scripts/gmid.py
	$(PYTHON) scripts/gmid.py generate --out $(GMID_DIR) --jobs $(shell nproc)
