# sar_control on the kit's stock ORFS platform, run by flow/run_flow.sh

export DESIGN_NAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/sar_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# Every Liberty view comes from the kit, whose release is newer than the platform's copies.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# The platform's power ring needs a core of 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Logic leakage counts in the power-down current. A tree of sg13g2_buf_4 leaks 0.7 nA more than one
# of sg13g2_buf_2 for these 23 flops, and at 1.6 MHz the smaller buffers cost no slack.
export CTS_BUF_LIST = sg13g2_buf_2

# Decap cells leak about 0.4 nW each, so the rows are filled with plain fill cells. These go in
# before detailed routing, so that the router's DRC report covers them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PROJECT)/flow/fill.tcl
