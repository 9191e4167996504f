SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: build tables logic track trim test clean

build: tables logic

tables: build/tables/nfet_01v8.csv build/tables/latch_delay.csv

build/tables/nfet_01v8.csv: scripts/sizing_tables.py
	$(PYTHON) scripts/sizing_tables.py --out build/tables

build/tables/latch_delay.csv: scripts/latch_delay_table.py
	$(PYTHON) scripts/latch_delay_table.py

logic: build/ragtrack_ctrl.spice

build/ragtrack_ctrl.v: rtl/ragtrack_ctrl.sv scripts/synth.tcl
	yosys -q -c scripts/synth.tcl

build/ragtrack_ctrl.spice: build/ragtrack_ctrl.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/ragtrack_ctrl.v $@ --ports CLK RST_N DEC TEST FCODE C F CODE RANGE OVR DOUT

track: logic
	@$(SIGNOFF) sim signoff/ragtrack.toml track --corner tt; status=$$?; \
	grep -h -E '^(clock|trim_code|gain_error_pct|idle_code_max|settle_clocks|error_lsb)' build/signoff/ragtrack.sim.track/spec/track/tt/command.log; \
	exit $$status

trim:
	$(SIGNOFF) sim signoff/ragtrack.toml trim --corner tt

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
