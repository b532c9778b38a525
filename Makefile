PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES ?= 0,2,4,6,8,10,12,16

.PHONY: build check test signoff pending handset sweep clean

# BUILD
build: build/rtl/sadrim_cal.vvp
	$(PYTHON) tools/check_netlists.py circuit/*.spice bench/load/*.spice

build/rtl/sadrim_cal.vvp: rtl/sadrim_cal.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $<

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
	signoff sim signoff/sadrim.toml handset --corner tt --out build/handset
	$(PYTHON) tools/plot_clock.py build/handset/spec/handset/tt/wave.txt doc/handset_tt.png \
		--start 20e-9 --title "handset bench, tt, schematic"


# CODE SWEEP AT TYPICAL
sweep:
	signoff sim signoff/sadrim.toml handset --corner tt --at code=$(CODES) --out build/sweep
	$(PYTHON) tools/plot_sweep.py build/sweep/spec/handset doc/energy_code_tt.png

clean:
	rm -rf build
