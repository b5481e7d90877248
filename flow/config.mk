# col_bank (NB = 64) on the stock OpenROAD flow: design configuration (ihp-sg13g2, sg13g2_stdcell)
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets COLREADOUT_ROOT.
# (Comments sit above the lines: make keeps the blanks before an inline '#'.)

export DESIGN_NAME     = col_bank
export DESIGN_NICKNAME = col_bank
export PLATFORM        = ihp-sg13g2

# SystemVerilog source (enum, casts, always_ff): slang front end; NB at its default of 64
export VERILOG_FILES      = $(COLREADOUT_ROOT)/rtl/col_seq.sv $(COLREADOUT_ROOT)/rtl/col_sar.sv \
                            $(COLREADOUT_ROOT)/rtl/col_bank.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COLREADOUT_ROOT)/flow/col_bank.sdc

# ---- corners: repair at slow and fast, not one
export CORNERS = slow fast
# over-fix hold by 0.2 ns: extracted RC and the derate move it after repair
export HOLD_SLACK_MARGIN = 0.2
# 0.5 ns of setup margin is cheap at a 100 ns period
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan and placement: routable on Metal2-Metal5
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
# a free site on each side of every cell: pin access 5x faster, fewer Metal2 conflicts
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# wirelength-driven global placement: 78 ns of setup slack needs no timing-driven pass
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
# ports straight to their flops: no 907 port buffers (10 fF loads, 20 ns I/O budget)
export DONT_BUFFER_PORTS = 1
# no last-gasp setup repair: nothing to repair at 100 ns
export SKIP_LAST_GASP = 1
# tracks on the cells' grid (0.48 x, 0.42 y); global routing off Metal2 (fastroute.tcl)
export MAKE_TRACKS   = $(COLREADOUT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COLREADOUT_ROOT)/flow/fastroute.tcl

# ---- clock tree: Liberty's fanout limit of 8 binds it too
# leaves: 8 sinks at most
export CTS_CLUSTER_SIZE = 8
# root: buffers every 50 um, so the root drives 8 at most (100 left it 16)
export CTS_BUF_DISTANCE = 50

# ---- fill: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
