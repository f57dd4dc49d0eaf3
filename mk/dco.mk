# DCO bench targets

DCO_CORNERS := tt ss ff

# Use the Python that has matplotlib
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: dco-tt dco-corners dco-plot

dco-tt:
	bench/dco/run_corner.sh tt build/dco/tt

dco-corners:
	$(foreach corner,$(DCO_CORNERS),bench/dco/run_corner.sh $(corner) build/dco/$(corner) &&) true

dco-plot: dco-tt
	$(PLOT_PYTHON) bench/dco/plot_tuning.py build/dco/tt/dco_table.csv doc/plots/dco_tuning.png
