# ------------------------------------------------------------------------------
# crossings.mk  shortest block runs at the corner crossings
# ------------------------------------------------------------------------------
PYTHON ?= python3
CROSS_CORNERS ?= ss_cold ff_hot tt_rc_low tt_rc_high
CROSS_BENCHES ?= startup r3r6 window r1 pump r7 line duty tune linebench
CROSS_OUT     ?= build/crossings
CROSS_RUN     ?= /tmp/rq_crossings
CROSS_LINE_FREQS ?= $(LINE_FREQS)
CROSS_LINE_VCTL  ?= $(LINE_VCTL)

cross_startup = $(PYTHON) runs/startup_check.py $(1)
cross_r3r6    = $(PYTHON) runs/r3r6_retime.py $(1) -j 1
cross_window  = $(PYTHON) runs/retime_window.py $(1)
cross_r1      = $(PYTHON) runs/r1_coarse_quiet.py $(1)
cross_pump    = $(PYTHON) runs/pump_char.py $(1) --run-dir $(CROSS_RUN)/pump_$(1)
cross_r7      = $(PYTHON) runs/r7_leakage.py $(1) --run-dir $(CROSS_RUN)/r7_$(1)
cross_line    = $(PYTHON) runs/line_curve.py --corner $(1) --bands 0,1,2,3 \
                --freq $(CROSS_LINE_FREQS) --vctl $(CROSS_LINE_VCTL) --run $(CROSS_RUN)/line_$(1)
TUNE_CELLS    ?= rq_bias rq_inbuf rq_line rq_div8 rq_retime

# the tune command bench, handed a crossing's header and its cells as signoff hands a corner's
cross_tune    = d=$(CROSS_RUN)/tune_$(1); mkdir -p $$d && \
                $(PYTHON) runs/corner_header.py $(1) > $$d/header.spice && \
                cat $(foreach c,$(TUNE_CELLS),spice/$(c).spice) > $$d/cells.spice && \
                SIGNOFF_HEADER=$$d/header.spice SIGNOFF_NETLIST=$$d/cells.spice SIGNOFF_DIR=$$d \
                SIGNOFF_CORNER=$(1) SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $$d/header.spice) \
                SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $$d/header.spice) $(PYTHON) benches/tune.py
# the line command bench at 400 and 700 MHz, on the drawn line's merged extraction
LINEB_CELLS   ?= rq_bias rq_inbuf rq_pfd_f rq_cp_f rq_lf rq_dcd
cross_linebench = for f in 400e6 700e6; do d=$(CROSS_RUN)/linebench_$(1)_$$f; mkdir -p $$d && \
                $(PYTHON) runs/corner_header.py $(1) > $$d/header.spice && \
                cat build/merged/rq_line.spice $(foreach c,$(LINEB_CELLS),spice/$(c).spice) \
                  > $$d/cells.spice && \
                SIGNOFF_HEADER=$$d/header.spice SIGNOFF_NETLIST=$$d/cells.spice SIGNOFF_DIR=$$d \
                SIGNOFF_CORNER=$(1) SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $$d/header.spice) \
                SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $$d/header.spice) SIGNOFF_FIN=$$f \
                SIGNOFF_SEED= $(PYTHON) benches/line.py || exit 1; done
cross_duty    = $(PYTHON) runs/line_curve.py --corner $(1) --bands 1 --freq 400e6 --vctl 0.9 \
                --vduty 0:1.8:0.15 --run $(CROSS_RUN)/duty_$(1)

CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),cross-$(b)-$(c)))

.PHONY: crossings $(CROSS_RUNS)

# every run goes on after a failure; the summary fails if any run did
crossings: $(CROSS_RUNS)
	@fail=0; for r in $(CROSS_RUNS); do \
	  rc=$$(cat $(CROSS_OUT)/$$r.rc); echo "$$r exit $$rc"; [ "$$rc" = 0 ] || fail=1; done; \
	  exit $$fail

cross_bench  = $(word 1,$(subst -, ,$*))
cross_corner = $(patsubst $(cross_bench)-%,%,$*)

# the line bench runs on the drawn line
$(filter cross-linebench-%,$(CROSS_RUNS)): build/merged/rq_line.spice

$(CROSS_RUNS): cross-%:
	@mkdir -p $(CROSS_OUT)
	@rc=0; $(call cross_$(cross_bench),$(cross_corner)) > $(CROSS_OUT)/$@.txt 2>&1 || rc=$$?; \
	  echo $$rc > $(CROSS_OUT)/$@.rc; echo "== $@ (exit $$rc)"; cat $(CROSS_OUT)/$@.txt
