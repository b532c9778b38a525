PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES ?= 0,2,4,6,8,10,12,16

.PHONY: build split check test signoff pending handset sweep s3_sweep crossings settled crossings_clock layout_plots datasheet_plots clean

# BUILD
CELLS := timing delay_line s3_switch clamp precharge comparator reservoir
CELL_FILES := $(CELLS:%=circuit/%.spice)
DRAWN := comparator clamp s3_switch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/rtl/sadrim_cal.vvp build/rtl/sadrim_cal_reset_tb.vvp build/rtl/sadrim_cal_tb.vvp build/logic/sadrim_cal_cells.spice $(DRAWN:%=build/layout/%.gds)
	$(PYTHON) tools/check_netlists.py circuit/*.spice bench/load/*.spice
	$(PYTHON) tools/split_supplies.py circuit/sadrim.spice $(CELL_FILES) --out bench/sadrim_split.spice --check
	$(PYTHON) tools/device_stress.py bench/handset.sp circuit/sadrim.spice $(CELL_FILES) --out build/stress/handset.ctl
	$(PYTHON) tools/device_stress.py bench/clock.sp circuit/sadrim.spice $(CELL_FILES) --out build/stress/clock.ctl

# regenerates the energy bench's top after a change of circuit/sadrim.spice or a block's ports
split:
	$(PYTHON) tools/split_supplies.py circuit/sadrim.spice $(CELL_FILES) --out bench/sadrim_split.spice

build/rtl/sadrim_cal.vvp: rtl/sadrim_cal.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $<

build/rtl/sadrim_cal_reset_tb.vvp: rtl/sadrim_cal.sv tb/sadrim_cal_reset_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/sadrim_cal_tb.vvp: rtl/sadrim_cal.sv tb/sadrim_cal_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $^

# CALIBRATION LOGIC ON THE KIT'S CELLS
# The flow's own synthesis step, on the kit's typical Liberty; the flow's platform copy of it
# gives the same netlist. Yosys's abc hangs on a long TMPDIR or a dumb terminal.
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SYNTH_WORK := $(CURDIR)/build/synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/sky130hd/sadrim_cal/base/1_2_yosys.v

build/logic/sadrim_cal.v: rtl/sadrim_cal.sv flow/config.mk flow/sadrim_cal.sdc
	rm -rf $(SYNTH_WORK)
	mkdir -p $(SYNTH_WORK) build/logic
	scratch=$$(mktemp -d /tmp/syXXXX); \
	TMPDIR=$$scratch TERM=xterm env -u MAKEFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(SYNTH_WORK) LIB_FILES=$(LOGIC_LIB) \
		$(SYNTH_NETLIST) > $(SYNTH_WORK)/synth.log 2>&1; \
	status=$$?; rm -rf $$scratch; \
	if [ $$status -ne 0 ]; then tail -20 $(SYNTH_WORK)/synth.log; exit 1; fi
	cp $(SYNTH_NETLIST) $@

build/logic/sadrim_cal_cells.spice: build/logic/sadrim_cal.v tools/logic_netlist.py
	$(PYTHON) tools/logic_netlist.py $< --cells $(LOGIC_CELLS) --out $@

# Magic writes the generated device cells beside the layout, so each block has a folder.
build/layout/%.gds: layout/%.tcl layout/place_route.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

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
	$(PYTHON) tools/plot_clock.py build/handset/spec/handset/tt/wave.txt build/handset_tt.png \
		--start 20e-9 --title "handset bench, tt, drawn blocks extracted"


# CODE SWEEP AT TYPICAL
sweep:
	signoff sim signoff/sadrim.toml handset --corner tt --at code=$(CODES) --out build/sweep
	$(PYTHON) tools/plot_sweep.py build/sweep/spec/handset build/energy_code_tt.png

# S3 WIDTH SWEEP AT TYPICAL
S3_WIDTHS ?= 20,24,28,32,36
S3_CODE ?= 8

s3_sweep:
	$(PYTHON) tools/s3_sweep.py --widths $(S3_WIDTHS) --code $(S3_CODE) --out build/s3_sweep
	$(PYTHON) tools/plot_s3_sweep.py build/s3_sweep/sweep.csv build/s3_sweep.png

# CROSSINGS OF THE RANGES, OUTSIDE CI
# The block benches run on the schematic; the handset takes the drawn blocks' extraction.
CROSSING_CORNERS ?= ss_cold_highv ff_hot_lowv ss_cold_rclow ff_cold_rchigh
CROSSING_BLOCKS ?= delay_line precharge comparator
CROSSING_WHOLE ?= handset
CROSSINGS_OUT ?= build/crossings

crossings: build
	@status=0; for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BLOCKS); do \
			mkdir -p $(CROSSINGS_OUT)/$$bench; \
			signoff sim bench/crossings.toml $$bench --corner $$corner --schematic \
				--out $(CROSSINGS_OUT)/$$bench/$$corner > $(CROSSINGS_OUT)/$$bench/$$corner.txt 2>&1 || status=1; \
			tail -2 $(CROSSINGS_OUT)/$$bench/$$corner.txt; \
		done; \
		for bench in $(CROSSING_WHOLE); do \
			mkdir -p $(CROSSINGS_OUT)/$$bench; \
			signoff sim bench/crossings.toml $$bench --corner $$corner \
				--out $(CROSSINGS_OUT)/$$bench/$$corner > $(CROSSINGS_OUT)/$$bench/$$corner.txt 2>&1 || status=1; \
			tail -2 $(CROSSINGS_OUT)/$$bench/$$corner.txt; \
		done; \
	done; exit $$status

# CLOCK AT THE CALIBRATED CODES, OUTSIDE CI
# After make check: the handset bench at each corner's codes from the clock bench, then
# the table in doc/settled.rst. A run whose rows fail still leaves its figures, so the
# table step, not the run's exit status, decides.
SETTLED_VALUES ?= build/signoff/sadrim/spec/values.csv
SETTLED_OUT ?= build/settled
SETTLED_CONFIG ?= signoff/sadrim.toml
SETTLED_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
SETTLED_DOC ?= doc/settled.rst
SETTLED_TEXT ?=

settled:
	@set -e; points=$$($(PYTHON) tools/settled_table.py codes $(SETTLED_VALUES) --corners $(SETTLED_CORNERS)); \
	mkdir -p $(SETTLED_OUT); \
	echo "$$points" | while read corner code; do \
		rm -rf $(SETTLED_OUT)/$${corner}_code$$code; \
		signoff sim $(SETTLED_CONFIG) handset --corner $$corner --at code=$$code \
			--out $(SETTLED_OUT)/$${corner}_code$$code > $(SETTLED_OUT)/$${corner}_code$$code.txt 2>&1 || true; \
		tail -1 $(SETTLED_OUT)/$${corner}_code$$code.txt; \
	done
	$(PYTHON) tools/settled_table.py table $(SETTLED_VALUES) $(SETTLED_OUT) --out $(SETTLED_DOC) \
		--corners $(SETTLED_CORNERS) --config $(SETTLED_CONFIG) $(SETTLED_TEXT)

# CALIBRATED CLOCK AT THE CROSSINGS, OUTSIDE CI
# The clock bench at ff and tt, 1.71 V, 85 C, where code 23 released S3 20 to 39 ps after
# the current zeros on the handset bench, about 45 minutes on one core a corner (both
# side by side on 60d3d6c), then the handset bench at the codes that the logic set there,
# into doc/crossings_clock.rst. The clock run's own rows are in build/crossings_clock.txt.
CROSSING_CLOCK_CORNERS ?= ff_hot_lowv,tt_hot_lowv

crossings_clock: build
	signoff sim bench/crossings.toml clock --corner $(CROSSING_CLOCK_CORNERS) -j 2 \
		--out build/crossings_clock > build/crossings_clock.txt 2>&1 || true
	tail -3 build/crossings_clock.txt
	$(MAKE) settled SETTLED_CONFIG=bench/crossings.toml SETTLED_CORNERS=$(CROSSING_CLOCK_CORNERS) \
		SETTLED_VALUES=build/crossings_clock/spec/values.csv SETTLED_OUT=build/crossings_settled \
		SETTLED_DOC=doc/crossings_clock.rst \
		SETTLED_TEXT='--title "Calibrated clock at the crossings" --source "the clock run of make crossings_clock"'

# LAYOUT PLOTS (doc/, written by tools/plot_layout.py)
layout_plots: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png; done

clean:
	rm -rf build

# DATASHEET PLOTS FROM THE LAST SIGN-OFF RUN (after make check)
SPEC := build/signoff/sadrim/spec
datasheet_plots:
	$(PYTHON) tools/plot_clock.py $(SPEC)/handset/tt/wave.txt doc/handset_tt.png --start 20e-9 \
		--title "handset bench, tt, code 23, drawn blocks extracted"
	$(PYTHON) tools/plot_wake.py $(SPEC)/clock/tt/wave.txt doc/wake_tt.png --stop 240e-9 \
		--title "clock bench, tt, first wake, drawn blocks extracted"
	$(PYTHON) tools/plot_corners.py $(SPEC)/values.csv doc/energy_corners.png \
		--title "clock bench after calibration, drawn blocks extracted"
