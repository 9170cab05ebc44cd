# Burst sequencer on sky130hd, stock OpenROAD-flow-scripts

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
STD_CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
# slang, the front end of the gate-level netlist as well
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit has no Liberty at -20 C. At 1.6 V the cells are slower cold than
# hot, so the -40 C view bounds the slow end of the range. The fast view has
# the quickest flops, and no view reaches the 1.98 V top of the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan, pins and power grid
# The routed block is placed inside the analog macro by a script, so signals and
# the clock stay on met1 to met3, the supplies come in on met4 stripes and met5
# is left to the macro.
export DIE_AREA = 0 0 68 68
export CORE_AREA = 2.76 2.72 65.32 65.28
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(SEQUENCER_FLOW)/io.tcl
export PDN_TCL = $(SEQUENCER_FLOW)/pdn.tcl
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met2
export MAX_ROUTING_LAYER = met3

# Cells
# The kit's ss model gives the 0.42 x 0.5 um hvt PFET of dlygate4sd3_1 a
# negative Dsub and Pclm, and ngspice then leaks about 390 nA through the cell
# at ss_hot, twice the power-down budget. Hold repair uses the other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# Repair
# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so the flow's own repair after CTS is replaced by ours.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
# SDC_FILE is unset by the CTS step, so the hook gets the path by another name
export SEQUENCER_SDC = $(SDC_FILE)

# Run
export NUM_CORES = 2
export OR_SEED = 7
# Magic's full rules flag licon.8a in the kit's layouts of clkdlybuf4s15_1, which
# the hold repair otherwise picks for the output buffers, and of a2111oi_0.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
	sky130_fd_sc_hd__a2111oi_0
