# ------------------------------------------------------------------------------
# layout.mk  drawn delay line, its merged extraction and its plot
# ------------------------------------------------------------------------------
.PHONY: layout layout-plot linecell-merge

layout: build/gds/rq_line.gds build/merged/rq_line.spice

build/gds/rq_line.gds: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds $@

# Magic's netlist holds every finger apart, so the benches simulate the merged one, which
# rq_line's `extracted` key names in both configurations. signoff extract writes the netlist
# that the key names, so the key is emptied here to get Magic's own.
build/magic/rq_line.spice: build/gds/rq_line.gds spice/rq_line.spice signoff/rq_line.toml
	signoff extract signoff/rq_line.toml rq_line -D line_netlist= --to $(dir $@)

build/merged/rq_line.spice: build/magic/rq_line.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# linecell at tt on Magic's netlist and on the merged one, side by side
linecell-merge: build/merged/rq_line.spice
	$(PYTHON) runs/linecell_merge.py --out build/linecell_merge.txt

# committed plot of the drawn block
layout-plot: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds build/gds/rq_line.gds --png doc/rq_line_layout.png
