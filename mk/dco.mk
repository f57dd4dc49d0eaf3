# DCO bench targets

DCO_CORNERS := tt ss ff

# Use the Python that has matplotlib
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: dco-tt dco-corners dco-steps dco-plot

# Measure the tuning range at one corner
dco-tt:
	RUN_DIR=build/dco/tt bench/local tt bench/dco/range

dco-corners:
	$(foreach corner,$(DCO_CORNERS),RUN_DIR=build/dco/$(corner) bench/local $(corner) bench/dco/range &&) true

# Measure the single steps at CORNER
dco-steps:
	RUN_DIR=build/dco-steps/$(CORNER) bench/local $(CORNER) bench/dco/steps

dco-plot: dco-tt
	$(PLOT_PYTHON) bench/dco/plot_tuning.py build/dco/tt/dco_table.csv doc/plots/dco_tuning.png

# Crossings of the specification's ranges, outside CI
# Each crossing changes one locked corner: slow and cold, fast and hot at low supply, and the
# passives against the transistors. The DCO's range bench and the detector bench run at each, one
# bench at a time, and a bench that fails does not stop the others.
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_ss_cold := --temp -40 ss
CROSSING_ff_hot := --temp 125 --vdd 1.71 ff
CROSSING_ss_rc_low := --res low --cap low ss
CROSSING_ff_rc_high := --res high --cap high ff
CROSSING_BENCHES := bench/dco/range bench/detector/run

.PHONY: crossings

crossings:
	@failed=0; \
	$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES), \
	  folder=build/crossings/$(crossing)/$(notdir $(patsubst %/,%,$(dir $(bench)))); \
	  echo "== $(crossing): $(bench) in $$folder"; \
	  mkdir -p $$folder; \
	  RUN_DIR=$$folder bench/local --name $(crossing) $(CROSSING_$(crossing)) $(bench) > $$folder/figures.txt \
	    2> $$folder/progress.txt || { echo "$(crossing): $(bench) failed, see $$folder/progress.txt"; failed=1; };)) \
	exit $$failed
