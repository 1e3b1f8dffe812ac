# ----------------------------------------------------------------------------
# rtl.mk
# Build, lint and test of the conversion control logic
# ----------------------------------------------------------------------------
#
# The top Makefile includes this file; every path is relative to the
# repository root, where make runs. It also runs alone from the root:
#   make -f rtl/rtl.mk rtl-test
#
# Targets:
#   rtl-lint    Verilator -Wall and Icarus -Wall on both sources, no warning
#   rtl-test    Icarus bench, passes on failures = 0 and reset_unknown_outputs = 0
#   rtl-cosim   build/rtl/sar_ctrl_cosim.so for ngspice d_cosim
#   rtl-smoke   ngspice smoke deck on the library, passes on smoke_failures = 0
#   rtl-clean   removes build/rtl

# Default goal
# Alone, the file runs the bench; included, it leaves the goal of the top
# Makefile as it was.
rtl_saved_default_goal := $(.DEFAULT_GOAL)

# Tools
RTL_VERILATOR ?= verilator
RTL_IVERILOG  ?= iverilog
RTL_VVP       ?= vvp
RTL_NGSPICE   ?= ngspice

# Files
RTL_SOURCES       := rtl/sar_ctrl.sv
RTL_COSIM_SOURCES := rtl/sar_ctrl_cosim.sv $(RTL_SOURCES)
RTL_BENCH         := tests/logic/sar_ctrl_tb.sv
RTL_SMOKE_DECK    := tests/logic/cosim_smoke.sp
RTL_BUILD         := build/rtl
RTL_COSIM_LIBRARY := $(RTL_BUILD)/sar_ctrl_cosim.so
RTL_BENCH_IMAGE   := $(RTL_BUILD)/sar_ctrl_tb.vvp

.PHONY: rtl-lint rtl-test rtl-cosim rtl-smoke rtl-clean

$(RTL_BUILD):
	mkdir -p $@

# Lint
# Icarus returns 0 on warnings, so any message fails the target.
rtl-lint:
	$(RTL_VERILATOR) --lint-only -Wall rtl/sar_ctrl.sv
	$(RTL_VERILATOR) --lint-only -Wall --top-module sar_ctrl_cosim $(RTL_COSIM_SOURCES)
	@for sources in "$(RTL_SOURCES)" "$(RTL_COSIM_SOURCES)"; do \
	  echo "$(RTL_IVERILOG) -g2012 -Wall -o /dev/null $$sources"; \
	  messages=$$($(RTL_IVERILOG) -g2012 -Wall -o /dev/null $$sources 2>&1); \
	  status=$$?; \
	  if [ $$status -ne 0 ] || [ -n "$$messages" ]; then echo "$$messages"; exit 1; fi; \
	done
	@echo "rtl-lint: clean"

# Icarus bench
# The exit status of vvp is not reliable, so the result lines decide.
$(RTL_BENCH_IMAGE): $(RTL_BENCH) $(RTL_SOURCES) | $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -o $@ $(RTL_BENCH) $(RTL_SOURCES)

rtl-test: $(RTL_BENCH_IMAGE)
	$(RTL_VVP) -n $(RTL_BENCH_IMAGE) > $(RTL_BUILD)/sar_ctrl_tb.log 2>&1; \
	  cat $(RTL_BUILD)/sar_ctrl_tb.log
	grep -qx 'failures = 0' $(RTL_BUILD)/sar_ctrl_tb.log
	grep -qx 'reset_unknown_outputs = 0' $(RTL_BUILD)/sar_ctrl_tb.log

# d_cosim library
# vlnggen runs in a fresh folder, as it stops when it finds an inputs.h. It
# names the library after a source ending in .v only and writes ".so" for a
# .sv source, so the result is renamed. sar_ctrl.sv is found through +incdir+,
# as ngspice would take a --top-module argument as its own option.
rtl-cosim: $(RTL_COSIM_LIBRARY)

$(RTL_COSIM_LIBRARY): $(RTL_COSIM_SOURCES) | $(RTL_BUILD)
	rm -rf $(RTL_BUILD)/cosim
	mkdir -p $(RTL_BUILD)/cosim
	cd $(RTL_BUILD)/cosim && \
	  $(RTL_NGSPICE) vlnggen +incdir+$(abspath rtl) $(abspath rtl/sar_ctrl_cosim.sv) \
	  < /dev/null > vlnggen.log 2>&1; \
	  if [ -f sar_ctrl_cosim.so ]; then mv sar_ctrl_cosim.so ../sar_ctrl_cosim.so; \
	  elif [ -f .so ]; then mv .so ../sar_ctrl_cosim.so; \
	  else cat vlnggen.log; echo "vlnggen built no library"; exit 1; fi
	@echo "built $@"

# ngspice smoke deck
rtl-smoke: $(RTL_COSIM_LIBRARY)
	$(RTL_NGSPICE) -b $(RTL_SMOKE_DECK) > $(RTL_BUILD)/cosim_smoke.log 2>&1; \
	  cat $(RTL_BUILD)/cosim_smoke.log
	grep -qx 'smoke_failures = 0' $(RTL_BUILD)/cosim_smoke.log

rtl-clean:
	rm -rf $(RTL_BUILD)

ifeq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := rtl-test
else
.DEFAULT_GOAL := $(rtl_saved_default_goal)
endif
