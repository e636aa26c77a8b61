# Retime block (rq_retime): design-review runs for R3 (`late`) and R6 (harmonic samplers), with
# pfd_en and the coarse-activity catchers (schematic, design-time header from tools/corner_header.py).
# Included by the top Makefile (include mk/*.mk). Output goes to build/, never committed.
#
#   make r3r6                                  benches/r3r6_retime.py at tt, ss_hot and ff_cold;
#                                              each printed and kept in build/r3r6_CORNER.txt
#   make r3r6 R3R6_CORNERS=tt R3R6_FLAGS=--thresholds
#                                              adds late's two thresholds, its margin at D = 2T and
#                                              the harmonic samplers' delay (bisection, about 1 min)
# tests/test_r3r6_retime.py runs the same bench at tt and checks every expected reading.

PYTHON ?= python3
R3R6_CORNERS ?= tt ss_hot ff_cold
R3R6_FLAGS ?=

.PHONY: r3r6

r3r6:
	@mkdir -p build
	@for c in $(R3R6_CORNERS); do \
	  rc=0; $(PYTHON) benches/r3r6_retime.py $$c $(R3R6_FLAGS) > build/r3r6_$$c.txt 2>&1 || rc=$$?; \
	  cat build/r3r6_$$c.txt; [ $$rc -eq 0 ] || exit $$rc; done
