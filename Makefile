# Zebrel clock node

SHELL := /bin/bash
export TMPDIR ?= /tmp
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit-test pending loop-tt loop-standin loop-swaps core-timed detector-stopped clean

all: build

include $(wildcard mk/*.mk)

build: measure-build

# Run the unit tests, then the sign-off command on each configuration
test: build unit-test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

unit-test: measure-test rtl-test rtl-lint rtl-synth

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# Build and run the closed loop at one corner
loop-tt: build
	bench/local tt bench/loop/run

loop-standin: build
	RUN_DIR=build/loop-standin/all bench/local $(CORNER) bench/loop/run --standin \
	  zebrel_dco,zebrel_outbuf,zebrel_divider,zebrel_retime,zebrel_schmitt,zebrel_mux,zebrel_detector,zebrel_decap

# Replace one stand-in at a time by its transistors, keeping the others
loop-swaps: build
	bench/loop/swaps $(CORNER)

# Time 200 ns of the core with the logic in d_cosim, and count its devices
core-timed: build
	RUN_DIR=build/core-timed/$(CORNER) bench/local $(CORNER) bench/loop/run --no-loop --timed 200e-9

clean:
	rm -rf build

# Detector with its b input stopped after three comparisons
detector-stopped:
	RUN_DIR=build/detector-stopped/$(CORNER) bench/local $(CORNER) bench/detector/stopped
