# Transistor loop targets

LOOP_CORNER ?= $(CORNER)
LOOP_DIVIDE ?= 12
LOOP_OPTIONS ?=
LOOP_RUN := build/loop/$(LOOP_CORNER)-n$(LOOP_DIVIDE)
LOOP_CORNERS := tt ss ff
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: loop loop-tt loop-hold loop-standin loop-swaps loop-corners $(LOOP_CORNERS:%=loop-corner-%) core-timed lock-plot

# Run the step and settling runs at one corner and N, keeping the figures beside them
# LOOP_OPTIONS=--whole gives one whole run on transistors, and --hold the step and hold runs.
define run_loop
mkdir -p $(LOOP_RUN)
RUN_DIR=$(LOOP_RUN) bench/local $(LOOP_CORNER) bench/loop/run --divide $(LOOP_DIVIDE) $(LOOP_OPTIONS) > $(LOOP_RUN)/loop.tmp
mv $(LOOP_RUN)/loop.tmp $(LOOP_RUN)/loop.out
cat $(LOOP_RUN)/loop.out
endef

loop: build
	$(run_loop)

$(LOOP_RUN)/loop.out: | build
	$(run_loop)

loop-tt:
	$(MAKE) --no-print-directory loop LOOP_CORNER=tt LOOP_DIVIDE=12

# Step run and a transistor run started in lock, in a folder of their own
loop-hold:
	$(MAKE) --no-print-directory loop LOOP_OPTIONS=--hold LOOP_RUN=build/loop/$(LOOP_CORNER)-n$(LOOP_DIVIDE)-hold

loop-standin: build
	RUN_DIR=build/loop-standin/$(CORNER) bench/local $(CORNER) bench/loop/run --whole --standin \
	  zebrel_dco,zebrel_outbuf,zebrel_divider,zebrel_retime,zebrel_schmitt,zebrel_mux,zebrel_detector,zebrel_decap

# Replace one stand-in at a time by its transistors, keeping the others
loop-swaps: build
	bench/loop/swaps $(CORNER)

# Run the whole 3.5 us loop on transistors at tt, ss and ff in build/loop-corners/CORNER, and write
# every result, a failed run too, into the corner table of bench/loop/README.md
# Each corner takes one core for its run and two during its fit.
loop-corners: $(LOOP_CORNERS:%=loop-corner-%)
	bench/loop/record_corners build/loop-corners bench/loop/README.md $(LOOP_CORNERS)

$(LOOP_CORNERS:%=loop-corner-%): loop-corner-%: build
	mkdir -p build/loop-corners/$*
	RUN_DIR=build/loop-corners/$* bench/local $* bench/loop/run --whole \
	  > build/loop-corners/$*/loop.out 2> build/loop-corners/$*/loop.err; \
	  echo "exit=$$?" > build/loop-corners/$*/exit

# Time 200 ns of the core with the logic in d_cosim, and count its devices
core-timed: build
	RUN_DIR=build/core-timed/$(CORNER) bench/local $(CORNER) bench/loop/run --no-loop --timed 200e-9

# Draw the lock transient from the step run at the chosen corner and N, running it if it is missing
lock-plot: $(LOOP_RUN)/loop.out
	$(PLOT_PYTHON) bench/loop/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png step
