# burstpixelcolumn build targets (run from the repository root, PDK_ROOT from the environment)

BUILD := build

NGSPICE := ngspice
YOSYS := yosys
PYTHON := python3
# a Python with the klayout module, for the layout script
PYTHON_EXE ?= python3

# Sequencer sources
SEQUENCER_RTL := rtl/sequencer.sv
COSIM_RTL := rtl/sequencer_cosim.sv $(SEQUENCER_RTL)

# Standard cells
STD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(STD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(STD_CELLS)/spice/sky130_fd_sc_hd.spice
DONT_USE := *lpflow* *probe*
DONT_USE_FLAGS := $(foreach cell,$(DONT_USE),-dont_use $(cell))
BUFFER_CELL := sky130_fd_sc_hd__buf_2 A X
TIE_CELL := sky130_fd_sc_hd__conb_1

SYNTH_SCRIPT := \
	read_liberty -lib $(LIBERTY); \
	read_slang -D SYNTHESIS $(SEQUENCER_RTL) --top sequencer; \
	synth -top sequencer -flatten; \
	dfflibmap -liberty $(LIBERTY) $(DONT_USE_FLAGS); \
	abc -liberty $(LIBERTY) $(DONT_USE_FLAGS); \
	hilomap -singleton -hicell $(TIE_CELL) HI -locell $(TIE_CELL) LO; \
	opt_clean -purge; \
	insbuf -buf $(BUFFER_CELL); \
	check -assert; \
	tee -o $(BUILD)/sequencer_gates.stat stat -liberty $(LIBERTY); \
	write_json $(BUILD)/sequencer_gates.json

.PHONY: all cosim gates routed gds layout crossings clean test check column mc wake swing bias ota powerdown cosim_walk model model_fit logic flow noise macro macro_burst chip_top

all: cosim gates routed gds views

cosim: $(BUILD)/sequencer_cosim.so

gates: $(BUILD)/sequencer_gates.sp

routed: $(BUILD)/sequencer_routed.sp

# Co-simulation library
# ngspice's Verilator shim frees the VerilatedContext as soon as its setup
# returns, and it reports an output bit only when it changes, so d_cosim's
# output memory, which ngspice leaves uninitialised, can swallow a bit's first
# rising edge. The shim is therefore built from a copy in build/ that keeps the
# context and reports every output once at the start of each run. vlnggen finds
# the copy first on ngspice's sourcepath.
SHIM_SOURCE := $(dir $(realpath $(shell command -v $(NGSPICE))))../share/ngspice/scripts/src
SHIM := $(BUILD)/shim

$(SHIM)/verilator_shim.cpp:
	@test -f $(SHIM_SOURCE)/verilator_shim.cpp || { echo "no verilator_shim.cpp in $(SHIM_SOURCE)"; exit 1; }
	rm -rf $(SHIM)
	mkdir -p $(SHIM)
	cp -r $(SHIM_SOURCE)/. $(SHIM)/
	sed -i -e '1i #include <cstring>' \
		-e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
		-e 's/^\( *\)pinfo->step = step;/&\n\1memset(previous_output, 2, sizeof previous_output);/' $@
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $@
	grep -q 'new Vlng{contextp}' $@
	grep -q 'memset(previous_output, 2' $@
	printf 'setcs sourcepath = ( %s $$sourcepath )\n' "$(abspath $(SHIM))" > $(SHIM)/.spiceinit

# vlnggen names the library after the last .v file, which gives ".so" for
# SystemVerilog sources, and it refuses a folder that holds an inputs.h, so it
# runs in a fresh folder of its own.
$(BUILD)/sequencer_cosim.so: $(COSIM_RTL) $(SHIM)/verilator_shim.cpp
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && SPICE_USERINIT_DIR=$(abspath $(SHIM)) $(NGSPICE) vlnggen -- --top-module sequencer_cosim \
		$(addprefix ../../,$(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(BUILD)/vlnggen/.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	@grep -q '$(abspath $(SHIM))/verilator_shim.cpp' $(BUILD)/vlnggen/_obj_dir/verilator_shim.d || \
		{ echo "vlnggen did not build the shim copy in $(SHIM)"; exit 1; }
	mv $(BUILD)/vlnggen/.so $@

# Gate-level netlist
$(BUILD)/sequencer_gates.json: $(SEQUENCER_RTL)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/sequencer_synth.log -p '$(SYNTH_SCRIPT)'

$(BUILD)/sequencer_gates.sp: $(BUILD)/sequencer_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(CELL_SPICE) sequencer sequencer_gates $@

# Routed netlist
# The flow's final netlist on the kit's cells, in the port order of the gate-level
# one. The placed cells are checked against it, so that no cell with devices,
# such as a decap, is left out. Fill and tap cells hold none.
FLOW_FINAL := $(BUILD)/flow/results/sky130hd/sequencer/base
FLOW_SOURCES := $(SEQUENCER_RTL) $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.sh

$(FLOW_FINAL)/6_final.v $(FLOW_FINAL)/6_final.def $(FLOW_FINAL)/6_final.odb &: $(FLOW_SOURCES)
	env -u SIGNOFF_DIR bash flow/run.sh

$(BUILD)/sequencer_routed.json: $(FLOW_FINAL)/6_final.v
	$(YOSYS) -q -l $(BUILD)/sequencer_routed.log -p 'read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -top sequencer; check -assert; write_json $@'

$(BUILD)/sequencer_routed.sp: $(BUILD)/sequencer_routed.json $(BUILD)/sequencer_gates.json $(FLOW_FINAL)/6_final.def scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --port-order $(BUILD)/sequencer_gates.json --def $(FLOW_FINAL)/6_final.def \
		$< $(CELL_SPICE) sequencer sequencer_routed $@

# Layout of the column and its cells, one script each in layout/
LAYOUT_CELLS := pixel sampler clamp ota driver core column_sink bias level_shifter rdr_driver row_slice column

gds: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/burstpixelcolumn.gds

$(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds) &: $(wildcard layout/*.py)
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/$$cell.py $(BUILD)/gds || exit 1; done

# the hard macro, which places the flow's routed sequencer below the column
$(BUILD)/gds/burstpixelcolumn.gds: $(wildcard layout/*.py) $(FLOW_FINAL)/6_final.odb
	$(PYTHON_EXE) layout/burstpixelcolumn.py $(BUILD)/gds

# Views of the hard macro for the chip team: LEF abstract, and Liberty at the flow's two corners
MACRO_GDS := $(BUILD)/gds/burstpixelcolumn.gds
MACRO_PINS := layout/burstpixelcolumn_pins.tsv
VIEWS := $(BUILD)/views
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/sequencer/base
FLOW_MAKE = make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	WORK_HOME=$(abspath $(FLOW_WORK))
# the extracted cell whose ports give the analog pins' capacitance
VIEWS_EXTRACTED := burstpixelcolumn
VIEWS_SPICE := $(BUILD)/extracted/$(VIEWS_EXTRACTED).spice
# 5 V supply at the slow and fast ends of the specification's range
VIEWS_VDD_slow := 4.5
VIEWS_VDD_fast := 5.5

.PHONY: views
views: $(VIEWS)/burstpixelcolumn.lef $(VIEWS)/burstpixelcolumn_slow.lib $(VIEWS)/burstpixelcolumn_fast.lib

$(VIEWS)/burstpixelcolumn.lef: $(MACRO_GDS) $(MACRO_PINS) scripts/write_lef.py scripts/write_lef.tcl scripts/pins.py
	$(PYTHON_EXE) scripts/write_lef.py $(MACRO_GDS) $@ --pins $(MACRO_PINS)

# One OpenROAD run for each corner, with that corner's library alone (scripts/timing_model.tcl);
# each model is kept beside the views.
.SECONDARY: $(VIEWS)/sequencer_slow.lib $(VIEWS)/sequencer_fast.lib
# The flow's run target pipes OpenROAD through tee, which hides its exit status. The model is
# therefore removed first and must exist afterwards.
$(VIEWS)/sequencer_%.lib: $(FLOW_RESULTS)/6_final.odb scripts/timing_model.tcl flow/sdc_without_load.tcl flow/constraint.sdc
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	mkdir -p $(VIEWS)
	rm -f $@
	TIMING_MODEL_DIR=$(abspath $(VIEWS)) TIMING_MODEL_CORNER=$* $(FLOW_MAKE) run \
		RUN_SCRIPT=$(abspath scripts/timing_model.tcl) RUN_LOG_NAME_STEM=7_timing_model_$* \
		> $(VIEWS)/timing_model_$*.log 2>&1
	@test -f $@ || { tail -n 20 $(VIEWS)/timing_model_$*.log; exit 1; }

$(VIEWS_SPICE): $(BUILD)/gds/$(VIEWS_EXTRACTED).gds cells/$(VIEWS_EXTRACTED).sp
	signoff extract signoff/drawn.toml $(VIEWS_EXTRACTED)

$(VIEWS)/burstpixelcolumn_%.lib: $(VIEWS)/sequencer_%.lib $(MACRO_GDS) $(MACRO_PINS) $(VIEWS_SPICE) scripts/liberty.py scripts/pins.py
	$(PYTHON_EXE) scripts/liberty.py $< $@ --vdd $(VIEWS_VDD_$*) --pins $(MACRO_PINS) --gds $(MACRO_GDS) \
		--spice $(VIEWS_SPICE) --subckt $(VIEWS_EXTRACTED)

doc/core.png doc/column.png doc/burstpixelcolumn.png: doc/%.png: $(BUILD)/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

clean:
	rm -rf $(BUILD)/vlnggen $(SHIM) $(BUILD)/sequencer_cosim.so $(BUILD)/sequencer_gates.* \
		$(BUILD)/sequencer_routed.* $(BUILD)/sequencer_synth.log $(BUILD)/gds $(BUILD)/flow \
		$(BUILD)/logic $(VIEWS) $(BUILD)/extracted $(BUILD)/chip_top

# Benches through sign-off, one bench at one corner
CONFIG := signoff/burstpixelcolumn.toml
CORNER ?= tt
SEED ?= 7
# process names stand for the corner of the limits file that has that process
CORNER_ss := ss_cold
CORNER_ff := ff_hot
CORNER_NAME = $(or $(CORNER_$(CORNER)),$(CORNER))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

column wake swing bias ota powerdown cosim_walk model noise: all
	signoff sim $(CONFIG) $@ --corner $(CORNER_NAME)

# the extracted macro to the end of row 1, whose bench is in the drawn cells' configuration
macro: all
	signoff sim signoff/drawn.toml $@ --corner $(CORNER_NAME)

# the sequencer's own bench and reset test in Icarus, around the model
logic:
	signoff sim $(CONFIG) $@ --corner tt

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

# a small chip top that places the macro through the stock flow, into build/chip_top (about a
# minute, also a bench of CI); it reads the views that all has built and does not rebuild them
chip_top:
	env -u SIGNOFF_DIR bash flow/chip_top/run.sh

# DRC, LVS, extraction and the own rows of every drawn cell, then the benches that hold the drawn cells
layout: all
	signoff run signoff/drawn.toml
	signoff sim $(CONFIG) swing ota wake column --corner $(CORNER_NAME)

# the shortest bench of each block at the crossings of the supply, temperature and passive
# ranges, outside CI; CROSSING picks one of the corners of benches/crossings.toml
CROSSING ?= ss_cold_5v5,ff_hot_4v5,ff_rc_high,ss_rc_low
crossings: all
	signoff sim benches/crossings.toml swing ota bias --corner $(CROSSING) --out $(BUILD)/signoff/crossings

# one whole burst of the extracted macro, sequencer cells included (about two hours on one thread)
macro_burst: all
	signoff sim benches/macro_burst.toml macro_burst --corner $(CORNER_NAME) --out $(BUILD)/signoff/macro_burst

# the fixed-seed mismatch set; SEED picks another draw of its samples
mc: all
	signoff sim $(CONFIG) mc --corner $(CORNER_NAME) --seed $(SEED)

# the model's fitted parameters of every corner, from the model folder of a whole run, into
# model/burstpixelcolumn_fit.svh and the datasheet's table; SOURCE names the run in both
RUN ?= $(BUILD)/signoff/burstpixelcolumn
SOURCE ?= signoff run of the working tree
model_fit:
	$(PYTHON) benches/model.py collect $(RUN)/spec/model "$(SOURCE)"
	$(PYTHON) benches/model.py table "$(SOURCE)"

# own tests, then every configuration whole
test:
	$(PYTHON) -m unittest discover -s tests -v

# Both configurations run at once, each into its own log, printed whole once both have ended, so
# that the macro bench of signoff/drawn.toml overlaps the benches of the other.
check: all test
	@mkdir -p $(BUILD)/check
	@pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/check/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
		wait $$1 || status=1; \
		shift; \
		echo "signoff run $$config"; \
		cat $(BUILD)/check/$$(basename $$config .toml).log || status=1; \
	done; \
	exit $$status
