# Arbiter layout

# Use the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/zebrel_arbiter.gds

.PHONY: layout layout-plot

# Every configuration with the arbiter's layout key reads the GDS, so the build draws it
build: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/zebrel_arbiter.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/zebrel_arbiter.py $@

# Picture the drawing from the GDS
layout-plot: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/plots/arbiter_layout.png
