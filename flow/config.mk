# avrin_ctrl through the stock OpenROAD-flow-scripts asap7 flow. flow/run_flow.tcl runs
# `make -C $FLOW_HOME DESIGN_CONFIG=<this file>`; the settings below are the design's, the rest are
# the platform's defaults.
AVRIN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
AVRIN_ROOT := $(abspath $(AVRIN_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = avrin_ctrl

# The logic: one module a file in rtl/, top avrin_ctrl, the rule's numbers in an included .svh.
# Yosys reads the SystemVerilog with its built-in slang front end.
export VERILOG_FILES        = $(sort $(wildcard $(AVRIN_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(AVRIN_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang

# Constraints (ps and fF, the asap7 Liberty's units). SDC_FILE is unset by the time the clock tree is
# built, so the post-tree script reads the same file under a name of its own.
export SDC_FILE  = $(AVRIN_FLOW)/avrin_ctrl.sdc
export AVRIN_SDC = $(AVRIN_FLOW)/avrin_ctrl.sdc

# Corners. Synthesis maps at the slow Liberty (the platform's default is the fast one); placement,
# the tree and routing repair against both the slow and the fast one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold to 20 ps beyond zero: the flow's last slack lies within about 25 ps of a fresh timing of
# the routed layout, so the margin keeps the routed hold slack from going negative there.
export HOLD_SLACK_MARGIN = 20

# Port budgets count from the clock's mean arrival at the registers once the tree exists, so the SDC
# is read again after the tree and the timing repair runs then (flow/post_cts.tcl), not in the flow's
# own CTS step, which would repair against budgets counted from the clock port.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AVRIN_FLOW)/post_cts.tcl

# Floorplan: a small block at a relaxed density, so that it routes at once and the run stays short.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# ABC maps for the faster clock's period (the flow would take the SDC's first, ref_clk's 4000 ps).
export ABC_CLOCK_PERIOD_IN_PS = 1000
