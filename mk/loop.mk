#------------------------------------------------------------------------------
# loop.mk  whole-loop runs outside CI
#------------------------------------------------------------------------------
# make pause CORNER=ss_hot    lane clock stopped 20 ns from lock
# make loop590                590 MHz at tt in the band the logic's search picks
# make loop-range             the same from 400 to 700 MHz on the drawn line, three at a time
# make loop-crossing CORNER=ss_cold  600 MHz from power-on with the band search at a crossing,
#                             drawn line
# Results are printed and kept in build/; run folders sit under /tmp/rq_loop.

PYTHON ?= python3
CORNER ?= tt

# 600 MHz is the loop bench's own. Run length in reference cycles: at 400 MHz, where the search
# runs longest, the loop locked at cycle 595, so 750 leaves the 48-cycle window and a margin.
RANGE_MHZ    := 400 450 500 550 650 700
RANGE_CYCLES := 750
RANGE_RUNS   := $(addprefix loop-range-,$(RANGE_MHZ))

.PHONY: pause loop590 loop-range loop-crossing $(RANGE_RUNS)

pause:
	@mkdir -p build
	@$(PYTHON) runs/pause_dev.py --corner $(CORNER) --dir /tmp/rq_loop/pause_$(CORNER) \
	  > build/pause_$(CORNER).txt 2>&1; rc=$$?; cat build/pause_$(CORNER).txt; exit $$rc

loop590:
	@mkdir -p build
	@$(PYTHON) runs/loop_dev.py --corner tt --all-transistors --freq 590e6 --auto-band \
	  --dir /tmp/rq_loop/loop590 > build/loop590.txt 2>&1; rc=$$?; cat build/loop590.txt; exit $$rc

# one ngspice a run, so -j3 holds it to three cores
loop-range:
	@mkdir -p build
	@$(MAKE) --no-print-directory -j3 -k $(RANGE_RUNS); rc=$$?; \
	  $(PYTHON) runs/loop_dev.py --summary $(RANGE_MHZ:%=build/loop_range_%.txt) \
	  > build/loop_range.txt 2>&1 || rc=1; cat build/loop_range.txt; exit $$rc

$(RANGE_RUNS): loop-range-%: build/merged/rq_line.spice
	@mkdir -p build
	@$(PYTHON) runs/loop_dev.py --corner tt --all-transistors --freq $*e6 --auto-band \
	  --line $< --cycles $(RANGE_CYCLES) --dir /tmp/rq_loop/range_$*MHz \
	  > build/loop_range_$*.txt 2>&1; \
	  rc=$$?; cat build/loop_range_$*.txt; exit $$rc

loop-crossing: build/merged/rq_line.spice
	@mkdir -p build
	@$(PYTHON) runs/loop_dev.py --corner $(CORNER) --all-transistors --line $< --auto-band \
	  --cycles $(RANGE_CYCLES) --dir /tmp/rq_loop/crossing_$(CORNER) \
	  > build/loop_crossing_$(CORNER).txt 2>&1; \
	  rc=$$?; cat build/loop_crossing_$(CORNER).txt; exit $$rc
