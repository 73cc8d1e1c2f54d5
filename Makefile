# Iceslope build and tests

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := bias frontend peakhold rundown comparator lvlup lvldn ctrlpower
PYTHON     ?= python3

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
RTL        := rtl/iceslope_ctrl.sv
VVP        := build/rtl/iceslope_ctrl.vvp

.PHONY: all build netlist rtl ctrl sch test demo signoff clean

all: build
build: netlist rtl ctrl layout

# SCHEMATICS
# The .sch files are typed out from cells/*.cir and committed; `make sch` renews them.
sch: $(SCHEMATICS)
xschem/%.sch: cells/%.cir tools/sch_from_cir.py
	$(PYTHON) tools/sch_from_cir.py $< $@

# NETLISTS
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/netlist && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $(CURDIR)/$< > $*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# CONTROLLER
# rtl-test runs the self-checking testbench in Icarus.
.PHONY: rtl-test
rtl: $(VVP) build/rtl/iceslope_ctrl_pair.vvp
$(VVP): $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# Benches with two channels run both controllers under one d_cosim instance.
build/rtl/iceslope_ctrl_pair.vvp: $(RTL) benches/rtl/iceslope_ctrl_pair.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s iceslope_ctrl_pair -o $@ $^

rtl-test: build/rtl/iceslope_ctrl_tb.vvp
	vvp -n $<
build/rtl/iceslope_ctrl_tb.vvp: $(RTL) tests/rtl/iceslope_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# MODEL
# Run by hand. The model bench gives each corner's parameters from its block runs, without the
# transistor channel, and the model converts 2001 charges from 0 to 20 pC (build/sweep/CORNER.csv).
.PHONY: sweep
sweep: build
	$(PYTHON) tools/sweep.py

# CONTROLLER CELLS
# The flow's own synthesis step, then the kit cells as SPICE for the power bench.
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SYNTH_NETLIST := build/ctrl/synth/results/ihp-sg13g2/iceslope_ctrl/base/1_2_yosys.v
ctrl: build/ctrl/iceslope_ctrl.spice
build/ctrl/iceslope_ctrl.spice: $(RTL) flow/config.mk flow/constraint.sdc flow/run.sh tools/verilog_spice.py
	flow/run.sh build/ctrl/synth synth
	$(PYTHON) tools/verilog_spice.py $(SYNTH_NETLIST) $(RTL) $(CELL_SPICE) $@

# TESTS
test: build rtl-test
	$(PYTHON) -m pytest -q tests

demo: build
	signoff sim signoff/iceslope.toml channel --corner tt

signoff: build
	signoff run signoff/iceslope.toml

clean:
	rm -rf build

# CROSSINGS
# Run by hand, outside sign-off. Each block's short benches at every crossing, then the
# channel and inject benches once at Cd 40 pF; tools/crossings_report.py writes doc/crossings.md.
CROSSING_CORNERS := ss_hot_low,fs_hot_low,ff_hot_low,ff_cold_high,sf_cold_high,sf_cold_shift
CROSSING_BENCHES := ac noise loop_ccii loop_peak loop_null null_hold null_wake wake bias_op frontend_op peak_lag rundown_current comparator_delay shifters controller_supply
JOBS ?= 3
.PHONY: crossings
crossings: build
	$(PYTHON) tools/crossings.py
	@mkdir -p build/crossings/logs
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/logs/$$bench.log 2>&1; \
	  tail -n 25 build/crossings/logs/$$bench.log; \
	done
	for bench in channel inject; do \
	  signoff sim build/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 --at cd=40p -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/logs/$$bench.log 2>&1; \
	  tail -n 25 build/crossings/logs/$$bench.log; \
	done
	$(PYTHON) tools/crossings_report.py

# LAYOUT
# Each drawn block has its own script and its own Magic folder, since a NAME.mag left from an
# earlier run is read back without its generated subcells. Magic writes rppd without EXTBlock,
# which is added after.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN      := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
.PHONY: layout layout-png
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { tail -n 20 build/layout/$*/magic.log; echo "Magic wrote no GDS for $*"; exit 1; }
	cp build/layout/$*/$*.gds $@
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: $(DRAWN:%=doc/%_layout.png)
doc/%_layout.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

# NODE CAPACITANCE
# Wiring capacitance of each drawn block's sensitive nodes from its extracted netlist, for the
# table in doc/blocks.md.
NODES_frontend   := GAIN GATE MIRROR TAIL ZOUT Z RFLOW X
NODES_peakhold   := HOLDC GATE DIN DFB MIRROR
NODES_rundown    := STEER OUT S10
NODES_comparator := IN THRESH LOAD STAGE1 STAGE2
.PHONY: node-caps
node-caps: netlist layout
	@$(foreach block,$(DRAWN),signoff extract signoff/$(block).toml > build/extracted_$(block).log 2>&1 \
	  || { cat build/extracted_$(block).log; exit 1; }; \
	  $(PYTHON) tools/node_caps.py build/extracted/$(block).spice $(NODES_$(block)) || exit 1;)

# PLOTS
# The datasheet's curves. The codes come from the channel bench of the last `make signoff` (or CI
# run) and the model sweep of `make sweep`; the ac and noise benches are run here.
CHANNEL_RUNS ?= build/signoff/iceslope/spec/channel
.PHONY: plots
plots: build layout-png
	$(PYTHON) -c "import matplotlib" || $(PYTHON) -m pip install -q -r tools/requirements-plots.txt
	rm -rf build/plots
	signoff sim signoff/iceslope.toml ac --corner tt,ss_cold,ff_hot --at cd=40p --samples 0 --out build/plots/ac
	signoff sim signoff/iceslope.toml noise --corner tt --samples 0 --out build/plots/noise
	signoff sim signoff/iceslope.toml noise --corner tt --samples 0 --schematic --out build/plots/noise_schematic
	$(PYTHON) tools/plots.py $(CHANNEL_RUNS)

# COLLECTION TIME
# The model's conversion gain over rectangular pulses from 50 ns to 1 us at its tt parameters, with
# the two transistor windows of the collection bench beside it. The bench runs here at tt unless
# COLLECTION_LOG names the run.log of an earlier run.
COLLECTION_LOG ?=
.PHONY: collection
collection: build
	$(PYTHON) -c "import matplotlib" || $(PYTHON) -m pip install -q -r tools/requirements-plots.txt
ifeq ($(COLLECTION_LOG),)
	rm -rf build/collection/bench
	signoff sim signoff/iceslope.toml collection --corner tt --samples 0 --out build/collection/bench
	$(PYTHON) tools/collection.py
else
	$(PYTHON) tools/collection.py --log $(COLLECTION_LOG)
endif

# LOGIC BENCH
# The controller bench around the channel model, then the reset test. The target fails only when
# a bench can't be built or run or prints no figure, because sign-off judges the figures.
LOGIC_DIR ?= build/logic
MODEL     := model/iceslope_channel.sv
.PHONY: logic reset-test
logic:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/system.vvp $(RTL) $(MODEL) benches/logic/iceslope_system_tb.sv
	iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp $(RTL) tests/rtl/iceslope_ctrl_reset_tb.sv
	set -o pipefail; vvp -n $(LOGIC_DIR)/system.vvp | tee $(LOGIC_DIR)/system.log
	set -o pipefail; vvp -n $(LOGIC_DIR)/reset.vvp | tee $(LOGIC_DIR)/reset.log
	@grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/system.log || { echo "controller bench printed no failures"; exit 1; }
	@grep -Eq '^reset_unknowns = [0-9]+$$' $(LOGIC_DIR)/reset.log || { echo "reset test printed no reset_unknowns"; exit 1; }

# The reset test alone, in make test
test: reset-test
reset-test: build/rtl/iceslope_ctrl_reset_tb.vvp
	set -o pipefail; vvp -n $< | tee build/rtl/iceslope_ctrl_reset.log
	@grep -qx 'reset_unknowns = 0' build/rtl/iceslope_ctrl_reset.log || { echo "controller outputs unknown after reset"; exit 1; }
build/rtl/iceslope_ctrl_reset_tb.vvp: $(RTL) tests/rtl/iceslope_ctrl_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^
