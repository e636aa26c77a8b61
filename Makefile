# redquad-dll: build, design-time runs and the test suite.
#   make setup   installs what the project uses (apt and pip), on a fresh machine
#   make loop    the main job: the whole loop on transistors at the typical corner (signoff sim)
#   make test    the test suite: pytest, then `signoff run` on every configuration in signoff/
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: setup loop test pytest signoff clean
setup:
	bash .ci/setup

loop:
	signoff sim signoff/redquad.toml loop --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build

-include mk/*.mk
