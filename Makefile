# ------------------------------------------------------------------------------
# Makefile  setup, design-time runs and the test suite
# ------------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: setup loop test pytest signoff clean

# tools and Python packages
setup:
	bash .ci/setup

# whole loop on transistors, tt, on the drawn line's merged extraction
loop: build/merged/rq_line.spice
	signoff sim signoff/redquad.toml loop --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
signoff: layout
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# pytest, then sign-off
test: pytest signoff

clean:
	rm -rf build

-include mk/*.mk
