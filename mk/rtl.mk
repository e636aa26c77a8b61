# mk/rtl.mk: the control logic (rtl/rq_ctl.sv) and its d_cosim wrapper. The top Makefile
# includes this file.
#   make rtl        build/rtl/rq_ctl_cosim.vvp, for decks: sim_args=["build/rtl/rq_ctl_cosim.vvp"]
#   make rtl-test   pytest tests/test_rtl.py (Icarus bench, wrapper build, ngspice smoke deck)
#   make rtl-lint   verilator --lint-only -Wall on rq_ctl
#   make rtl-synth  yosys read_slang + synth -top rq_ctl, with a cell count
# The rules below must not take the default goal from the including Makefile.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_CORE   := rtl/rq_ctl.sv
RTL_COSIM  := rtl/rq_ctl_cosim.sv
RTL_VVP    := build/rtl/rq_ctl_cosim.vvp
IVERILOG   ?= iverilog
VERILATOR  ?= verilator
YOSYS      ?= yosys
PYTHON     ?= python3

.PHONY: rtl rtl-test rtl-lint rtl-synth

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_CORE) $(RTL_COSIM)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rq_ctl_cosim -o $@ $(RTL_CORE) $(RTL_COSIM)

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py

rtl-lint:
	$(VERILATOR) --lint-only -Wall $(RTL_CORE)

rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/rq_ctl_synth.log \
	    -p "read_slang $(RTL_CORE); synth -top rq_ctl; tee -o build/rtl/rq_ctl_stat.txt stat"
	@grep -E "cells$$" build/rtl/rq_ctl_stat.txt

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
