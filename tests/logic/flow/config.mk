# Stock ORFS run of the wake-up sequencer on ihp-sg13g2

export DESIGN_NAME = wakeup
export PLATFORM    = ihp-sg13g2

# Yosys defines SYNTHESIS, so the RTL's own sg13g2_lgcp_1 instance is kept. The platform's
# dont_use entry for that cell only keeps the resizer from adding more.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wakeup.sv
export SDC_FILE      = $(PROJECT_ROOT)/tests/logic/flow/constraint.sdc

# Timing and repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The platform's ring and TopMetal straps need a core of about 60 um, far more than the
# 20-odd cells, so the floorplan is fixed rather than set by utilisation.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.3

# Liberty fanout of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(PROJECT_ROOT)/tests/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/tests/logic/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
