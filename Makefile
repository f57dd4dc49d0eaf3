# Zebrel clock node

SHELL := /bin/bash
export TMPDIR ?= /tmp
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit-test pending detector-stopped clean

all: build

include $(wildcard mk/*.mk)

build: deps measure-build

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

clean:
	rm -rf build

# Detector with its b input stopped after three comparisons
detector-stopped:
	RUN_DIR=build/detector-stopped/$(CORNER) bench/local $(CORNER) bench/detector/stopped
