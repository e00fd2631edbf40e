# Estrix: the README's commands.
#   make cycle   the whole circuit through its power cycle at the typical
#                corner, with a plot (doc/plots/cycle.png)
#   make test    everything CI runs: unit tests of the project's own
#                measurement code, then `signoff run` on every configuration
#                in signoff/, then the pending list
# Long sweeps, recorded in runs/ (failures too):
#   make mismatch-bandgap   30-sample mismatch run of the bandgap alone
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIMJ ?=

.PHONY: all test unit signoff pending cycle mismatch-bandgap clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

# signoff run exits 0 on PASS or OPEN (all failures pending), 1 on FAIL.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: unit signoff pending

cycle:
	signoff sim signoff/estrix.toml cycle --corner typical --samples 0 --out build/signoff/cycle
	$(PYTHON) doc/plot_cycle.py build/signoff/cycle/spec/cycle/typical/events.txt doc/plots/cycle.png

mismatch-bandgap:
	@mkdir -p runs
	{ date -u +'run on %Y-%m-%d %H:%M UTC'; \
	  signoff sim signoff/estrix.toml bandgap --corner typical --samples 30 --out build/signoff/mm-bandgap $(SIMJ); } \
	  2>&1 | tee runs/mismatch-bandgap.log

clean:
	rm -rf build
