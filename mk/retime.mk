# ------------------------------------------------------------------------------
# retime.mk  rq_retime design-time runs (schematic)
# ------------------------------------------------------------------------------
PYTHON ?= python3
R3R6_CORNERS ?= tt ss_hot ff_cold
R3R6_FLAGS ?= -j 1
WINDOW_CORNERS ?= tt ss_hot ff_cold
WINDOW_FLAGS ?=

.PHONY: r3r6 retime-window

# late, harmonic samplers, inwin, pfd_en and catchers; --thresholds adds late's bisected thresholds
r3r6:
	@mkdir -p build
	@for c in $(R3R6_CORNERS); do \
	  rc=0; $(PYTHON) runs/r3r6_retime.py $$c $(R3R6_FLAGS) > build/r3r6_$$c.txt 2>&1 || rc=$$?; \
	  cat build/r3r6_$$c.txt; [ $$rc -eq 0 ] || exit $$rc; done

# inwin at 0, +-15 and +-40 ps, and delta_w bisected on each side
retime-window:
	@mkdir -p build
	@for c in $(WINDOW_CORNERS); do \
	  rc=0; $(PYTHON) runs/retime_window.py $$c $(WINDOW_FLAGS) > build/retime_window_$$c.txt 2>&1 || rc=$$?; \
	  cat build/retime_window_$$c.txt; [ $$rc -eq 0 ] || exit $$rc; done
