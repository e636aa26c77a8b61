# Delay line and its neighbours: design-time tables and tuning curves (schematic, model).
# Included by the top Makefile (include mk/*.mk). Results go to build/ and /tmp, never committed.
#
#   make tables                      gm/ID and inverter delay tables -> build/tables/ (CORNER)
#   make line-curve                  delay t0->t360 against vctl, bands 0..3, at CORNER, plus the
#                                    duty adjuster's range at 400 MHz; printed and kept in
#                                    build/line_curve_$(CORNER).txt, build/line_duty_$(CORNER).txt
#   make line-curve CORNER=ss_hot    the same at another corner of signoff/redquad.limits.toml

PYTHON ?= python3
CORNER ?= tt
# bands 0 and 1 at 600 MHz (band 1 holds the 600 MHz lock); bands 2 and 3 lose edges at
# 600 MHz where their delay passes about 2 T, so they are swept nearer their own lock range
LINE_FREQS ?= 600e6,600e6,400e6,300e6
LINE_VCTL ?= 0.5:1.4:0.05
LINE_RUN ?= /tmp/line_curve

.PHONY: tables line-curve

tables:
	$(PYTHON) tools/tables.py --corner $(CORNER) --out build/tables --run /tmp/tables

line-curve:
	@mkdir -p build
	@$(PYTHON) tools/line_curve.py --corner $(CORNER) --bands 0,1,2,3 --freq $(LINE_FREQS) \
	  --vctl $(LINE_VCTL) --run $(LINE_RUN) > build/line_curve_$(CORNER).txt; rc=$$?; \
	  cat build/line_curve_$(CORNER).txt; exit $$rc
	@$(PYTHON) tools/line_curve.py --corner $(CORNER) --bands 1 --freq 400e6 --vctl 0.9 \
	  --vduty 0:1.8:0.15 --run $(LINE_RUN) > build/line_duty_$(CORNER).txt; rc=$$?; \
	  cat build/line_duty_$(CORNER).txt; exit $$rc
