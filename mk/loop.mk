#------------------------------------------------------------------------------
# loop.mk  whole-loop runs outside CI (schematic)
#------------------------------------------------------------------------------
# make pause CORNER=ss_hot    lane clock stopped 20 ns from lock
# make loop590                590 MHz at tt in the band the logic's search picks
# Results are printed and kept in build/; run folders sit under /tmp/rq_loop.

PYTHON ?= python3
CORNER ?= tt

.PHONY: pause loop590

pause:
	@mkdir -p build
	@$(PYTHON) tools/pause_dev.py --corner $(CORNER) --dir /tmp/rq_loop/pause_$(CORNER) \
	  > build/pause_$(CORNER).txt 2>&1; rc=$$?; cat build/pause_$(CORNER).txt; exit $$rc

loop590:
	@mkdir -p build
	@$(PYTHON) tools/loop_dev.py --corner tt --all-transistors --freq 590e6 --auto-band \
	  --dir /tmp/rq_loop/loop590 > build/loop590.txt 2>&1; rc=$$?; cat build/loop590.txt; exit $$rc
