PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ridge_cal
export DESIGN_NICKNAME = ridge_cal
export PLATFORM = sky130hd

# SOURCES
# The stock map gives sky130_fd_sc_hd__dlclkp for OPENROAD_CLKGATE only with this define.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ridge_cal.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(PROJECT_ROOT)/flow/ridge_cal.sdc
export CAL_SDC_FILE = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOOR PLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# CLOCK TREE
# The tree is built on the gated clock only. From the port, CTS matched the CAL flip-flop on the
# free-running clock to the gated tree with six buffers, which made CAL 1.7 ns late.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clock_gate.GCK

# REPAIR
# Timing repair after the tree runs in post_cts.tcl, with the SDC read again on the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
# The platform asks for matching footprints, which keeps every flip-flop at its smallest size.
override export MATCH_CELL_FOOTPRINT = 0
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_slack.tcl
