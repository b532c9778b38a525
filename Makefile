PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES ?= 4,6,8,9,10,11,12,13,14,16,18,20

.PHONY: build check test signoff pending handset sweep clean

# BUILD
build:
	$(PYTHON) tools/check_netlists.py circuit/*.spice bench/load/*.spice

# TESTS AND SIGN-OFF
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB: HANDSET BENCH AT TYPICAL
handset:
	signoff sim signoff/sadrim.toml handset --corner tt
	$(PYTHON) tools/plot_clock.py build/signoff/sadrim.sim.handset/spec/handset/tt/wave.txt doc/handset_tt.png

# CODE SWEEP AT TYPICAL
sweep:
	signoff sim signoff/sadrim.toml handset --corner tt --at code=$(CODES)
	$(PYTHON) tools/plot_sweep.py build/signoff/sadrim.sim.handset/spec/values.csv doc/energy_code_tt.png

clean:
	rm -rf build
