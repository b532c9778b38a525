PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES ?= 0,2,4,6,8,10,12,16

.PHONY: build split check test signoff pending handset sweep s3_sweep clean

# BUILD
CELLS := timing delay_line s3_switch clamp precharge comparator reservoir
CELL_FILES := $(CELLS:%=circuit/%.spice)

build:
	$(PYTHON) tools/check_netlists.py circuit/*.spice bench/load/*.spice
	$(PYTHON) tools/split_supplies.py circuit/sadrim.spice $(CELL_FILES) --out bench/sadrim_split.spice --check

# regenerates the energy bench's top after a change of circuit/sadrim.spice or a block's ports
split:
	$(PYTHON) tools/split_supplies.py circuit/sadrim.spice $(CELL_FILES) --out bench/sadrim_split.spice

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

# S3 WIDTH SWEEP AT TYPICAL
S3_WIDTHS ?= 20,24,28,32,36
S3_CODE ?= 12

s3_sweep:
	$(PYTHON) tools/s3_sweep.py --widths $(S3_WIDTHS) --code $(S3_CODE) --out build/s3_sweep
	$(PYTHON) tools/plot_s3_sweep.py build/s3_sweep/sweep.csv build/s3_sweep.png

clean:
	rm -rf build
