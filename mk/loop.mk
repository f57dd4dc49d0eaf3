# Transistor loop targets

LOOP_CORNER ?= $(CORNER)
LOOP_DIVIDE ?= 12
LOOP_RUN := build/loop/$(LOOP_CORNER)-n$(LOOP_DIVIDE)
LOOP_STUDY := build/loop-fine-step/$(LOOP_CORNER)-n$(LOOP_DIVIDE)
# Whole runs of make loop-corners, as CORNER-nN
LOOP_WHOLE := tt-n12 ss-n12 ff-n12 tt-n9 tt-n15
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: loop loop-tt loop-fine-step loop-corners $(LOOP_WHOLE:%=loop-whole-%) lock-plot

# Run the step and settling runs at one corner and N, keeping the figures beside them
define run_loop
mkdir -p $(LOOP_RUN)
RUN_DIR=$(LOOP_RUN) bench/local $(LOOP_CORNER) bench/loop/run --divide $(LOOP_DIVIDE) > $(LOOP_RUN)/loop.tmp
mv $(LOOP_RUN)/loop.tmp $(LOOP_RUN)/loop.out
cat $(LOOP_RUN)/loop.out
endef

loop: build
	$(run_loop)

$(LOOP_RUN)/loop.out: | build
	$(run_loop)

loop-tt:
	$(MAKE) --no-print-directory loop LOOP_CORNER=tt LOOP_DIVIDE=12

# Run the settling run at an 8 ps step and the default reltol beside the usual one
loop-fine-step: build
	mkdir -p $(LOOP_STUDY)
	RUN_DIR=$(LOOP_STUDY) bench/local $(LOOP_CORNER) bench/loop/study fine-step --divide $(LOOP_DIVIDE) \
	  > $(LOOP_STUDY)/study.out 2> $(LOOP_STUDY)/study.err; echo "exit=$$?" > $(LOOP_STUDY)/exit
	cat $(LOOP_STUDY)/study.out

# Run the whole 3.5 us loop on transistors in build/loop-corners/CORNER-nN, and write every result,
# a failed run too, into doc/loop_whole_runs.md
# Each run takes two cores during its model fit and one after it.
loop-corners: $(LOOP_WHOLE:%=loop-whole-%)
	bench/loop/record_corners build/loop-corners doc/loop_whole_runs.md $(LOOP_WHOLE)

$(LOOP_WHOLE:%=loop-whole-%): loop-whole-%: build
	mkdir -p build/loop-corners/$*
	git rev-parse --short HEAD > build/loop-corners/$*/revision
	git status --porcelain -- spice rtl bench | grep -q . && echo "with local changes" >> build/loop-corners/$*/revision || true
	RUN_DIR=build/loop-corners/$* bench/local $(firstword $(subst -n, ,$*)) bench/loop/study whole \
	  --divide $(lastword $(subst -n, ,$*)) > build/loop-corners/$*/study.out 2> build/loop-corners/$*/study.err; \
	  echo "exit=$$?" > build/loop-corners/$*/exit

# Draw the lock transient from the step run at the chosen corner and N, running it if it is missing
lock-plot: $(LOOP_RUN)/loop.out
	$(PLOT_PYTHON) bench/loop/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png step
