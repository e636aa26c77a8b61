#------------------------------------------------------------------------------
# pump.mk  design-time runs of the pumps and the loop filter
#------------------------------------------------------------------------------
# One ngspice process at a time; run folders outside the repository. Results: doc/pump_runs.md.

PUMP_CORNERS ?= tt ss_hot ff_cold
PUMP_CORNER  ?= tt
R7_CORNER    ?= ss_hot
CPF_FOLLOWER_CORNERS ?= ss_hot ff_cold tt
PUMP_RUN_DIR ?= /tmp/redquad_pump

.PHONY: r7 pump-char pump-ramp cpc-enable pump-gain cpf-follower fine-charge

r7:
	python3 runs/r7_leakage.py $(R7_CORNER) --run-dir $(PUMP_RUN_DIR)/r7_$(R7_CORNER)

pump-char:
	python3 runs/pump_char.py $(PUMP_CORNER) --run-dir $(PUMP_RUN_DIR)/char_$(PUMP_CORNER)

# replica tracking after a 0.5 V ramp in 15 ns (review F2)
pump-ramp:
	@set -e; for c in $(PUMP_CORNERS); do \
	  python3 runs/pump_ramp.py $$c --run-dir $(PUMP_RUN_DIR)/ramp_$$c; done

# coarse pump from en's first cycle, and en's own charge (review F3, F7)
cpc-enable:
	@set -e; for c in $(PUMP_CORNERS); do \
	  python3 runs/cpc_enable.py $$c --run-dir $(PUMP_RUN_DIR)/cpc_$$c; done

# line delay per unit of charge on vctl and beta of each pump, on the drawn line (review F9)
pump-gain: build/merged/rq_line.spice
	@set -e; for c in $(PUMP_CORNERS); do \
	  python3 runs/pump_gain.py $$c --line $< --run-dir $(PUMP_RUN_DIR)/gain_$$c; done

# fine pump dummy node against vctl at zero error (review G3); every corner runs before a failure
cpf-follower:
	@fail=0; for c in $(CPF_FOLLOWER_CORNERS); do \
	  python3 runs/cpf_follower.py $$c --run-dir $(PUMP_RUN_DIR)/cpf_$$c || fail=1; done; \
	  exit $$fail
# fine pump charge against error and at zero error over vctl, band 1 as the model;
# one process a corner, in parallel
FINE_BAND ?= 1
fine-charge:
	@mkdir -p $(PUMP_RUN_DIR); pids=""; for c in $(PUMP_CORNERS); do \
	  python3 runs/fine_charge.py $$c --band $(FINE_BAND) --run-dir $(PUMP_RUN_DIR)/fine_$$c \
	    > $(PUMP_RUN_DIR)/fine_$$c.out 2>&1 & pids="$$pids $$!"; done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; \
	for c in $(PUMP_CORNERS); do cat $(PUMP_RUN_DIR)/fine_$$c.out; done; exit $$status
