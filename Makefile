# ----------------------------------------------------------------------------
# Makefile
# Builds, simulates and signs off the converter
# ----------------------------------------------------------------------------
#
#   make            the converter at tt on the sine: codes, SNDR and power
#   make check      everything from source, pytest, signoff run, pending list
#   make timing     CPU cost of four conversions at tt
#   make crossings  each block's shortest bench at the corner crossings
#   make mismatch   whole-converter records with mismatch samples
#   make clean

CONFIG  := signoff/bogbean_sar.toml
ARRAY   := signoff/cdac_array.toml
RECORDS := records/bogbean_sar_records.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
CORES   ?= $(shell nproc)
JOBS    ?= 4

CROSSINGS       := ss_cold,ff_hot_low,ss_fast_passives_low,ss_fast_passives_high,ff_slow_passives_low,ff_slow_passives_high
CROSSING_BENCHES := bootstrap comparator comp_noise bp_switch lsb_reset trim wake

.DEFAULT_GOAL := all

include rtl/rtl.mk
include layout/layout.mk

.PHONY: all build check test signoff timing crossings mismatch mismatch-nominal \
        mismatch-memory mismatch-twelve pending clean

# Build
build: rtl-cosim layout

# Main job
all: build
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	@cat build/signoff/bogbean_sar.sim.sine/spec/sine/tt/sine_codes.txt

# Checks
test:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, and a failed one fails the check only after
# the other has run and the pending list is printed. The converter's runners
# hold one to four ngspice processes each, so four benches side by side keep
# about one process a core on 8 cores.
check: build rtl-lint rtl-test rtl-smoke test
	@status=0; \
	$(SIGNOFF) run $(ARRAY) || status=1; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Records outside CI
timing: build
	$(SIGNOFF) sim $(RECORDS) timing --corner tt

# A bench that fails at one crossing must not hide the others.
crossings: build
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(RECORDS) $$bench --corner $(CROSSINGS) -j $(CORES) \
	    --out build/records/crossings/$$bench || status=1; \
	done; exit $$status

# Three records, independent of one another (make -j 3 mismatch runs them
# together). A twelve-conversion run holds two ngspice processes and a
# memory run three.
# The nominal run also reads the model_agreement row, which waits for the
# model, so its verdict does not stop the others.
mismatch: mismatch-nominal mismatch-memory mismatch-twelve

mismatch-nominal: build
	-$(SIGNOFF) sim $(CONFIG) twelve --corner ss_cold,ff_hot -j 2 \
	  --out build/records/twelve_nominal

mismatch-memory: build
	$(SIGNOFF) sim $(RECORDS) memory -j 2 --out build/records/memory

mismatch-twelve: build
	$(SIGNOFF) sim $(RECORDS) twelve -j 3 --out build/records/twelve_mismatch

clean: rtl-clean layout-clean
	rm -rf build
