# Phase detectors and lock control: the R1 design-review run (benches/r1_coarse_quiet.py).
# `make r1` runs it at the three corners, one after another (each run drives one ngspice at a time,
# about 6 minutes a corner); `make r1-tt` (or r1-ss_hot, r1-ff_cold) runs one corner.

R1_CORNERS := tt ss_hot ff_cold

.PHONY: r1 $(addprefix r1-,$(R1_CORNERS))

r1: $(addprefix r1-,$(R1_CORNERS))

$(addprefix r1-,$(R1_CORNERS)): r1-%:
	python3 benches/r1_coarse_quiet.py $*
