# ------------------------------------------------------------------------------
# plots.mk  committed plots from run folders
# ------------------------------------------------------------------------------
.PHONY: lock-plot

LOOP_RUN ?= build/signoff/redquad/spec/loop/tt
COMMIT   ?= $(shell git rev-parse --short HEAD)

# lock transient of the loop bench at tt, from the run folder of a signoff run
lock-plot:
	$(PYTHON) doc/plot_lock.py $(LOOP_RUN) doc/lock_tt.png \
	  "loop bench, tt, commit $(COMMIT), line extracted"

# tuning curves by band at the three corners, from the loop bench's line runs
.PHONY: tune-plot
LOOP_RUNS ?= build/signoff/redquad/spec/loop
tune-plot:
	$(PYTHON) doc/plot_tune.py $(LOOP_RUNS) doc/tuning_curves.png \
	  "line run of the loop bench, commit $(COMMIT), line extracted"
