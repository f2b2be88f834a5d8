# rt_search on the stock ORFS sky130hd flow: read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG.
# flow/run_flow.sh sets RT_ROOT (the project's root) and WORK_HOME (build/flow).
export PLATFORM         = sky130hd
export DESIGN_NAME      = rt_search
export DESIGN_NICKNAME  = rt_search

export VERILOG_FILES    = $(RT_ROOT)/rtl/rt_search.sv
export SDC_FILE         = $(RT_ROOT)/flow/rt_search.sdc
# the RTL is SystemVerilog (typed casts, enums, functions of int): Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

# the specification's process corners with the kit's nearest libraries: slow, ss at -40 C and
# 1.60 V (ss_cold itself; slower than ss_100C_1v60: dfrtp_1 clock to Q 0.594 against 0.572 ns);
# fast, ff at 100 C and 1.95 V (ff_hot is 85 C and 1.98 V: the fast libraries are at 100 or
# -40 C, and 100 C is the nearer). Synthesis maps with the platform's typical library;
# placement, clock tree and routing repair both corners.
KIT_LIB_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# a small block: a fixed core, large enough for the platform's met4 and met5 straps (27 um pitch)
export DIE_AREA         = 0 0 120 120
export CORE_AREA        = 10 10 110 110
export PLACE_DENSITY    = 0.50

# hold repaired with some margin at both corners
export HOLD_SLACK_MARGIN = 0.10
# the router's time-out by count: at most this many iterations (violations left are reported)
export DETAILED_ROUTE_END_ITERATION = 20
