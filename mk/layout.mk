# CORE LAYOUT

PYTHON ?= python3
PYTHON_EXE ?= python3
CORE_GDS := build/gds/odila_core.gds

.PHONY: gds layout-png

gds: $(CORE_GDS)

$(CORE_GDS): scripts/draw_core.py
	mkdir -p $(dir $@)
	$(PYTHON) scripts/draw_core.py $@

# KLayout's Python module draws the picture with the kit's layer colours.
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(CORE_GDS) doc/layout.png
