# ORFS design configuration of the sequencer on ihp-sg13g2

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export DESIGN_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE       = $(DESIGN_DIR)/constraint.sdc

# SystemVerilog through slang, which is built into yosys
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty: slow and fast at the channel's VDDD limits (1.08 V at 125 C, 1.32 V at -40 C),
# whose temperatures also bracket its -20..85 C. Synthesis maps on the typical one.
KIT_LIB_DIR            = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS         = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# pins on the top and bottom edges only, because the ring's via stacks at every Metal1 rail
# on the left and right edges leave Metal3 pins there a spacing violation to route around
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# the platform's tracks miss the cell grid (site 0.48 x 3.78 um)
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair holds past zero, to cover the spread between the flow's RC and the final extraction
export HOLD_SLACK_MARGIN = 0.1

# Fillers go in after detailed routing, so the decap cells, whose Metal1 reaches into the
# row, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
