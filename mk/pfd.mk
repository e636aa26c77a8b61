# ------------------------------------------------------------------------------
# pfd.mk  coarse threshold runs through PFD_C and lock control
# ------------------------------------------------------------------------------
R1_CORNERS := tt ss_hot ff_cold

.PHONY: r1 $(addprefix r1-,$(R1_CORNERS))

# three corners in turn, about 6 min each
r1: $(addprefix r1-,$(R1_CORNERS))

# one corner, e.g. r1-ss_hot
$(addprefix r1-,$(R1_CORNERS)): r1-%:
	python3 runs/r1_coarse_quiet.py $*
