SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ragtrack_ctrl/base
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: build tables logic layout antenna layout_image datasheet track trim linearity common_mode test clean

build: tables logic layout

tables: build/tables/nfet_01v8.csv build/tables/latch_delay.csv

build/tables/nfet_01v8.csv: scripts/sizing_tables.py
	$(PYTHON) scripts/sizing_tables.py --out build/tables

build/tables/latch_delay.csv: scripts/latch_delay_table.py
	$(PYTHON) scripts/latch_delay_table.py

logic: build/ragtrack_ctrl.spice build/stdcells.spice build/cosim/ragtrack_ctrl.spice build/cosim/ragtrack_ctrl_digital.vvp

# The flow's own targets do not follow its configuration, so it starts afresh.
build/ragtrack_ctrl.v: rtl/ragtrack_ctrl.sv scripts/synth.tcl flow/config.mk flow/constraint.sdc flow/report.tcl flow/run.sh
	rm -rf $(FLOW_WORK)
	flow/run.sh $(FLOW_WORK)
	cp $(FLOW_RESULTS)/6_final.v $@

build/ragtrack_ctrl.spice: build/ragtrack_ctrl.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/ragtrack_ctrl.v $@ --ports CLK RST_N DEC TEST FCODE C F COARSE_HALF FINE_HALF CODE RANGE OVR DOUT \
	  --layout $(FLOW_RESULTS)/6_final.def

# The benches include these extracted cells in place of the kit's plain SPICE, which has no junction areas.
build/stdcells.spice: build/ragtrack_ctrl.spice
	cells=$$(awk '/^X/ {print $$NF}' $< | sort -u); \
	[ -n "$$cells" ] || { echo "no cells in $<" >&2; exit 1; }; \
	$(SIGNOFF) extract signoff/ragtrack.toml $$cells -j 2 --out build/signoff/stdcells >/dev/null || exit 1; \
	for cell in $$cells; do \
	  grep -q "^\.subckt $$cell " build/extracted/$$cell.spice || { echo "no extracted $$cell" >&2; exit 1; }; \
	  cat build/extracted/$$cell.spice; \
	done > $@.part && mv $@.part $@

# The co-simulated logic: its port cells stay on transistors, the other cells run in Icarus behind d_cosim.
build/cosim/ragtrack_ctrl.spice build/cosim/ragtrack_ctrl_digital.v &: build/ragtrack_ctrl.v scripts/cosim_netlist.py scripts/netlist_to_spice.py
	$(PYTHON) scripts/cosim_netlist.py build/ragtrack_ctrl.v build/cosim/ragtrack_ctrl.spice \
	  --verilog build/cosim/ragtrack_ctrl_digital.v --image build/cosim/ragtrack_ctrl_digital.vvp \
	  --ports CLK RST_N DEC TEST FCODE C F COARSE_HALF FINE_HALF CODE RANGE OVR DOUT \
	  --drivers C F COARSE_HALF FINE_HALF --loads DEC

build/cosim/ragtrack_ctrl_digital.vvp: build/cosim/ragtrack_ctrl_digital.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s ragtrack_ctrl_digital -o $@ $< \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

layout: build/gds/cmp_core.gds

build/gds/cmp_core.gds: layout/cmp_core.py cells/cmp_core.spice
	$(PYTHON) layout/cmp_core.py --netlist cells/cmp_core.spice --out $@

# signoff does not check antennas, so Magic's own check runs on every drawn cell.
antenna: layout
	$(PYTHON) layout/antenna.py

# The picture needs KLayout's Python module, which the EDA Python carries.
layout_image: build/gds/cmp_core.gds layout/render.py
	$(or $(PYTHON_EXE),$(PYTHON)) layout/render.py build/gds/cmp_core.gds doc/cmp_core_layout.png

# The plots are drawn from the folders of the last signoff run, which RUN must name.
datasheet: layout_image
	@[ -n "$(RUN)" ] || { echo "RUN must name the signoff run, for example RUN='CI run of commit abc1234'" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --spec build/signoff/ragtrack/spec --label "$(RUN)" --out doc
	$(PYTHON) scripts/datasheet_table.py --values build/signoff/ragtrack/spec/values.csv --run "$(RUN)"

track: logic layout
	@$(SIGNOFF) sim signoff/ragtrack.toml track --corner tt --samples 0; status=$$?; \
	grep -h -E '^(clock|trim_code|gain_error_pct|idle_code_max|bad_steps|settle_clocks|error_lsb|code_diff_lsb|cosim_diff_clocks)' build/signoff/ragtrack.sim.track/spec/track/tt/command.log; \
	exit $$status

trim: logic layout
	$(SIGNOFF) sim signoff/ragtrack.toml trim --corner tt

# No row names the linearity bench, so signoff run and CI leave it out.
linearity: logic layout
	$(SIGNOFF) sim signoff/ragtrack.toml linearity --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/signoff/linearity
	$(PYTHON) scripts/linearity_plot.py build/signoff/linearity doc/linearity.png

# The trimmed offset at four input common modes, on the mismatch samples at tt, outside CI.
common_mode: logic layout
	$(SIGNOFF) sim signoff/ragtrack.toml common_mode --corner tt --samples 20 -j 3 --out build/signoff/common_mode

# The sizing tables, the flow and the layout are independent and each runs on one core, so they build side by side.
test:
	$(MAKE) -j 3 build
	$(MAKE) antenna
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
