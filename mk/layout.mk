# Arbiter layout

# Use the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/zebrel_arbiter.gds

.PHONY: layout layout-plot arbiter-offset

# Every configuration with the arbiter's layout key reads the GDS, so the build draws it
build: layout

# Draw every time, since a planted fault patches the script in a copy whose GDS may look newer
layout:
	@mkdir -p $(dir $(LAYOUT_GDS))
	$(LAYOUT_PYTHON) layout/zebrel_arbiter.py $(LAYOUT_GDS)

# Picture the drawing from the GDS
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/plots/arbiter_layout.png

# Bisect the extracted arbiter's switching point at CORNER, outside the sign-off run
ARBITER_OFFSET_DIR := build/arbiter-offset/$(CORNER)

arbiter-offset: layout
	signoff extract signoff/arbiter.toml zebrel_arbiter
	RUN_DIR=$(ARBITER_OFFSET_DIR) bench/local $(CORNER) true
	cp build/extracted/zebrel_arbiter.spice $(ARBITER_OFFSET_DIR)/cells.spice
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(ARBITER_OFFSET_DIR)/.spiceinit
	cd $(ARBITER_OFFSET_DIR) && ngspice -b $(CURDIR)/bench/arbiter_cell/offset.spice > offset.log 2>&1
	grep switch_ps $(ARBITER_OFFSET_DIR)/offset.log
