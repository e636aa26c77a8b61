#------------------------------------------------------------------------------
# model.mk  loop model: corner fits and the band-search sweep
#------------------------------------------------------------------------------
# make band-sweep CORNER=ss_hot       search from 400 to 700 MHz on tests/cases/fit_ss_hot.json
# make model-fit CORNER=ss_hot        the model bench at the corner (signoff sim) with the line
#                                     run at every point, its fit kept in build/model/fit_ss_hot.json
PYTHON ?= python3
CORNER ?= tt
FIT    ?= tests/cases/fit_$(CORNER).json

.PHONY: band-sweep model-fit model-test

band-sweep:
	@mkdir -p build/model
	@$(PYTHON) -m model.sweep $(FIT) > build/model/band_sweep_$(CORNER).txt; rc=$$?; \
	  cat build/model/band_sweep_$(CORNER).txt; exit $$rc

model-fit: build/merged/rq_line.spice
	@mkdir -p build/model
	RQ_MODEL_EVERY_POINT=1 signoff sim signoff/redquad.toml model --corner $(CORNER)
	@fit=$$(ls -t $$(find build/signoff -path '*model*' -name fit.json) | head -1); \
	  test -n "$$fit" || { echo "FAILED: the model bench left no fit.json"; exit 1; }; \
	  cp $$fit build/model/fit_$(CORNER).json; echo "fit: build/model/fit_$(CORNER).json"

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_model_step.py
