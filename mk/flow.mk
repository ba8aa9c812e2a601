# LOGIC FLOW
# ORFS on sky130hd, then one timing session per corner. Output goes to build/flow.

PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) flow/run.py
