# Pumps, loop filter and bias: design-time benches (schematic, one ngspice process at a time).
#   make r7                 R7 leakage into vctl at ss_hot (override with R7_CORNER=...)
#   make pump-char          pump currents, window, mismatch and coarse/fine ratio at tt
#   make pump-char PUMP_CORNER=ss_hot
# Run folders sit under $(PUMP_RUN_DIR), outside the repository.

R7_CORNER    ?= ss_hot
PUMP_CORNER  ?= tt
PUMP_RUN_DIR ?= /tmp/redquad_pump

.PHONY: r7 pump-char

r7:
	python3 benches/r7_leakage.py $(R7_CORNER) --run-dir $(PUMP_RUN_DIR)/r7_$(R7_CORNER)

pump-char:
	python3 benches/pump_char.py $(PUMP_CORNER) --run-dir $(PUMP_RUN_DIR)/char_$(PUMP_CORNER)
