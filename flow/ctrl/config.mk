export DESIGN_NAME     = yuccabuck_ctrl
export DESIGN_NICKNAME = yuccabuck_ctrl
export PLATFORM        = ihp-sg13g2

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
HERE    := $(PROJECT)/flow/ctrl

# the netlist that the converter decks simulate (make ctrl): the flow's own
# synthesis is skipped
export VERILOG_FILES       = $(PROJECT)/rtl/yuccabuck_ctrl.sv
export SYNTH_NETLIST_FILES = $(PROJECT)/build/ctrl/yuccabuck_ctrl.v
export SDC_FILE            = $(HERE)/constraint.sdc

# both corners repaired and reported
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock trees too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(HERE)/tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(HERE)/corners.tcl
