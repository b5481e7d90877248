# col_ctrl on the stock OpenROAD flow: design configuration (ihp-sg13g2, sg13g2_stdcell)
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets COLREADOUT_ROOT.
# (Comments sit above the lines: make keeps the blanks before an inline '#'.)

export DESIGN_NAME     = col_ctrl
export DESIGN_NICKNAME = col_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog source (enum, casts, always_ff): slang front end
export VERILOG_FILES      = $(COLREADOUT_ROOT)/rtl/col_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COLREADOUT_ROOT)/flow/col_ctrl.sdc

# ---- corners: repair at slow and fast, not one
export CORNERS = slow fast
# over-fix hold by 0.2 ns: extracted RC and the derate move it after repair
export HOLD_SLACK_MARGIN = 0.2
# 0.5 ns of setup margin is cheap at a 100 ns period
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan: small block, routable on Metal2-Metal5
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# tracks on the cells' grid (0.48 x, 0.42 y); global-route adjustment 0.3
export MAKE_TRACKS   = $(COLREADOUT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COLREADOUT_ROOT)/flow/fastroute.tcl

# ---- clock tree: Liberty's fanout limit of 8 binds it too
# leaves: 8 sinks at most
export CTS_CLUSTER_SIZE = 8
# root: buffers every 50 um, so the root drives 8 at most (100 left it 16)
export CTS_BUF_DISTANCE = 50

# ---- fill: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
