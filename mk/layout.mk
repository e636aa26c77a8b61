# ------------------------------------------------------------------------------
# layout.mk  drawn delay line, its plot and its LVS netlist
# ------------------------------------------------------------------------------
.PHONY: layout layout-plot

layout: build/gds/rq_line.gds build/lvs/rq_line.spice

build/gds/rq_line.gds: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds $@

# The Cw_ wire estimates stand in for wiring that the drawn line has, so LVS reads the
# schematic without them.
build/lvs/rq_line.spice: spice/rq_line.spice
	@mkdir -p $(dir $@)
	grep -v '^Cw_' $< > $@

# committed plot of the drawn block
layout-plot: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds build/gds/rq_line.gds --png doc/rq_line_layout.png
