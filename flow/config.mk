# ----------------------------------------------------------------
# config.mk  controller on ihp-sg13g2 through the stock flow
# ----------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = controller
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/controller.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the step after
# the tree reads the constraints under this name.
export CONTROLLER_SDC     = $(FLOW_DIR)/controller.sdc

# Area mapping takes about 2 % less energy a cycle than the speed script,
# and the 50 ns period leaves slack at any logic depth.
export ABC_AREA           = 1

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- cells
# Logic gates of one drive only. ABC took double-drive gates for nets of
# three or four loads, which the 50 ns period does not need, and one of
# them loaded pas_count[0] with 7 fF where a single-drive gate has 3 fF.
export DONT_USE_CELLS = sg13g2_inv_2   sg13g2_inv_4    sg13g2_inv_8   \
                        sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2  \
                        sg13g2_nor2b_2 sg13g2_nor3_2   sg13g2_nor4_2  \
                        sg13g2_and2_2  sg13g2_and3_2   sg13g2_and4_2  \
                        sg13g2_or2_2   sg13g2_or3_2    sg13g2_or4_2   \
                        sg13g2_a21o_2  sg13g2_a21oi_2  sg13g2_mux2_2

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6

# The co-simulation wrapper drives every output through a kit buffer, as
# the top level does. Port buffers would add a second stage that switches
# with EN, UPDATE and FIRE, 0.02 pJ a cycle at ff_hot and 200 uA.
export DONT_BUFFER_PORTS = 1

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 binds the clock tree too. The step before
# the tree leaves the controller's small clock nets without one.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cells' grid, and its layer adjustment
# leaves global routing slow.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
