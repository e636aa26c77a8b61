# ------------------------------------------------------------------------------
# layout.mk  drawn delay line and its plot
# ------------------------------------------------------------------------------
.PHONY: layout layout-plot

layout: build/gds/rq_line.gds

build/gds/rq_line.gds: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds $@

# committed plot of the drawn block
layout-plot: layout/rq_line.py
	$(PYTHON) layout/rq_line.py --gds build/gds/rq_line.gds --png doc/rq_line_layout.png
