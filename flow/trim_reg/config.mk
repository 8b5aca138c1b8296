export DESIGN_NAME = trim_reg
export PLATFORM = ihp-sg13g2

TRIM_REG_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_REG_ROOT := $(abspath $(TRIM_REG_FLOW)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRIM_REG_ROOT)/rtl/trim_reg.sv
export SDC_FILE = $(TRIM_REG_FLOW)/constraint.sdc

# CORNERS, the kit's own Liberty rather than the platform's copies
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's grid needs more than 53.6 um of core both ways for its TopMetal straps, and
# its ring takes 16.5 um outside the core.
export DIE_AREA = 0 0 95.52 98.28
export CORE_AREA = 17.76 18.9 77.76 79.38
export MAKE_TRACKS = $(TRIM_REG_FLOW)/make_tracks.tcl
export PLACE_DENSITY = 0.5

# PINS
# The ring's via stacks on the followpins fill Metal2 to Metal5 at every row end on the east and
# west sides. Pins stay on the north and south edges, because one beside such a stack left
# detailed routing with a Metal3 spacing error for 19 iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty caps fanout at 8, and that binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(TRIM_REG_FLOW)/fastroute.tcl
# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 7
