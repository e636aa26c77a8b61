# ------------------------------------------------------------------------------
# noise.mk  noise bench run and its committed plot
# ------------------------------------------------------------------------------
.PHONY: noise noise-plot

NOISE_CORNER ?= tt
NOISE_OUT    ?= build/noise_$(NOISE_CORNER)
NOISE_RUN    ?= $(NOISE_OUT)/spec/noise/$(NOISE_CORNER)
COMMIT       ?= $(shell git rev-parse --short HEAD)

# the noise bench at one corner, into its own folder
noise: build/merged/rq_line.spice
	signoff sim signoff/redquad.toml noise --corner $(NOISE_CORNER) --samples 0 -j 1 \
	  --out $(NOISE_OUT)

# clk90 phase noise by source, from that run folder
noise-plot:
	$(PYTHON) doc/plot_noise.py $(NOISE_RUN) doc/phase_noise_by_source.png \
	  "noise bench, $(NOISE_CORNER), commit $(COMMIT), line extracted"
