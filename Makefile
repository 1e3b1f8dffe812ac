# ----------------------------------------------------------------------------
# Makefile
# Builds, simulates and signs off the converter
# ----------------------------------------------------------------------------
#
#   make            the converter at tt on the sine: codes, SNDR and power
#   make check      everything from source, pytest, signoff run, pending list
#   make timing     CPU cost of four conversions at tt
#   make clean

CONFIG  := signoff/bogbean_sar.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.DEFAULT_GOAL := all

include rtl/rtl.mk

.PHONY: all build check test signoff timing pending clean

# Build
build: rtl-cosim

# Main job
all: build
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	@cat build/signoff/bogbean_sar.sim.sine/spec/sine/tt/sine_codes.txt

# Checks
test:
	$(PYTHON) -m pytest -q tests

check: build rtl-lint rtl-test rtl-smoke test
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Records outside CI
timing: build
	$(SIGNOFF) sim $(CONFIG) timing --corner tt

clean: rtl-clean
	rm -rf build
