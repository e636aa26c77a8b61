# ------------------------------------------------------------------------------
# power.mk  supply power in lock by block
# ------------------------------------------------------------------------------
.PHONY: power-blocks

CORNER ?= tt

# the loop bench's run at CORNER with each block on its own rail, on the merged line
power-blocks: build/merged/rq_line.spice
	$(PYTHON) runs/power_blocks.py --corner $(CORNER) --dir build/power_$(CORNER) \
	  | tee build/power_blocks_$(CORNER).txt
