# Small top that places the burstpixelcolumn hard macro, stock OpenROAD-flow-scripts on sky130hd

CHIP_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CHIP_ROOT := $(abspath $(CHIP_FLOW)/../..)
STD_CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
MACRO_VIEWS := $(CHIP_ROOT)/build/views

export DESIGN_NAME = chip_top
export DESIGN_NICKNAME = chip_top
export PLATFORM = sky130hd

export VERILOG_FILES = $(CHIP_FLOW)/chip_top.sv
export SDC_FILE = $(CHIP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Hard macro
# Synthesis reads LIB_FILES, which take ADDITIONAL_LIBS, and only needs the
# macro as a black box, so the slow view serves there. Timing reads each
# corner's own view below.
export ADDITIONAL_LEFS = $(MACRO_VIEWS)/burstpixelcolumn.lef
export ADDITIONAL_LIBS = $(MACRO_VIEWS)/burstpixelcolumn_slow.lib
export ADDITIONAL_GDS = $(CHIP_ROOT)/build/gds/burstpixelcolumn.gds

# Timing corners, as for the sequencer inside the macro
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(MACRO_VIEWS)/burstpixelcolumn_slow.lib
export FAST_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(MACRO_VIEWS)/burstpixelcolumn_fast.lib

# Floorplan
# The macro sits above a strip of logic rows, close to the left edge, with
# room above it for the supply taps and to its right for the pd pins.
export DIE_AREA = 0 0 202.4 639.2
export CORE_AREA = 5.52 5.44 196.88 633.76
export PLACE_DENSITY = 0.30
export MACRO_PLACEMENT_TCL = $(CHIP_FLOW)/macro.tcl
export MACRO_PLACE_HALO = 10 10
export MACRO_ROWS_HALO_X = 10
export MACRO_ROWS_HALO_Y = 10
export IO_CONSTRAINTS = $(CHIP_FLOW)/io.tcl
export PDN_TCL = $(CHIP_FLOW)/pdn.tcl
export POST_PDN_TCL = $(CHIP_FLOW)/supply.tcl

# The analog nets go straight from pin to pin. A port buffer or a repair
# buffer on them would put 1.8 V logic on a sense node or a 5 V reference.
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(CHIP_FLOW)/analog.tcl

# Cells
# Same exclusions as the sequencer's own flow (ngspice leakage at ss_hot and
# Magic's licon.8a on the kit's layouts).
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 sky130_fd_sc_hd__a2111oi_0

# Run
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
export OR_SEED = 7
