#------------------------------------------------------------------------------
# line.mk  delay line: sizing tables, tuning curves, tune bench
#------------------------------------------------------------------------------
# Results go to build/ and /tmp, never committed.
#   make tables                      gm/ID and inverter delay tables -> build/tables/ (CORNER)
#   make line-curve                  delay against vctl, bands 0 to 3, and the duty adjuster's
#                                    range at 400 MHz, at CORNER -> build/line_curve_$(CORNER).txt
#   make tune                        the tune bench at CORNER and its three temperatures

PYTHON ?= python3
CORNER ?= tt
# bands 2 and 3 lose edges where their delay passes about 2 T: each band near its own range
LINE_FREQS ?= 900e6,600e6,400e6,300e6
LINE_VCTL ?= 0.5:1.4:0.05
LINE_RUN ?= /tmp/line_curve

.PHONY: tables line-curve tune

tables:
	$(PYTHON) runs/tables.py --corner $(CORNER) --out build/tables --run /tmp/tables

line-curve:
	@mkdir -p build
	@$(PYTHON) runs/line_curve.py --corner $(CORNER) --bands 0,1,2,3 --freq $(LINE_FREQS) \
	  --vctl $(LINE_VCTL) --run $(LINE_RUN) > build/line_curve_$(CORNER).txt; rc=$$?; \
	  cat build/line_curve_$(CORNER).txt; exit $$rc
	@$(PYTHON) runs/line_curve.py --corner $(CORNER) --bands 1 --freq 400e6 --vctl 0.9 \
	  --vduty 0:1.8:0.15 --run $(LINE_RUN) > build/line_duty_$(CORNER).txt; rc=$$?; \
	  cat build/line_duty_$(CORNER).txt; exit $$rc

tune: build/merged/rq_line.spice
	signoff sim signoff/redquad.toml tune --corner $(CORNER) --out build/tune_$(CORNER)
