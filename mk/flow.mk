#------------------------------------------------------------------------------
# flow.mk  rq_ctl through the stock flow, outside signoff
#------------------------------------------------------------------------------
PYTHON   ?= python3
FLOW_RUN ?= build/flow

.PHONY: flow flow-test

# the flow bench's figures, run folder build/flow (emptied first)
flow:
	rm -rf $(FLOW_RUN)
	$(PYTHON) benches/flow.py --work $(FLOW_RUN)

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow.py
