#------------------------------------------------------------------------------
# rtl.mk  control logic: wrapper build, tests, lint, synthesis, bench
#------------------------------------------------------------------------------
# keep the including Makefile's default goal
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_CORE   := rtl/rq_ctl.sv
RTL_COSIM  := rtl/rq_ctl_cosim.sv
RTL_VVP    := build/rtl/rq_ctl_cosim.vvp
IVERILOG   ?= iverilog
VERILATOR  ?= verilator
YOSYS      ?= yosys
PYTHON     ?= python3

.PHONY: rtl rtl-test rtl-lint rtl-synth logic

# d_cosim wrapper
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_CORE) $(RTL_COSIM)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rq_ctl_cosim -o $@ $(RTL_CORE) $(RTL_COSIM)

# short tests
rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_logic_bench.py

rtl-lint:
	$(VERILATOR) --lint-only -Wall $(RTL_CORE)

rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/rq_ctl_synth.log \
	    -p "read_slang $(RTL_CORE); synth -top rq_ctl; tee -o build/rtl/rq_ctl_stat.txt stat"
	@grep -E "cells$$" build/rtl/rq_ctl_stat.txt

# cocotb bench around the model and the reset test
logic:
	signoff sim signoff/redquad.toml logic

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
