export DESIGN_NAME = simq_logic
export DESIGN_NICKNAME = simq_logic
export PLATFORM = sky130hd

export SIMQ_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export SIMQ_ROOT = $(abspath $(SIMQ_FLOW)/..)

export VERILOG_FILES = $(sort $(wildcard $(SIMQ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SIMQ_FLOW)/simq_logic.sdc
# the flow unsets SDC_FILE before the post-tree hook, which reads it under this name
export SIMQ_SDC = $(SIMQ_FLOW)/simq_logic.sdc

# timing corners
# no sky130_fd_sc_hd library is characterised at 125 C, so the slow corner is ss at 100 C and
# 1.60 V, whose supply lies 0.11 V below the lowest of 1.71 V and costs more delay than the
# last 25 C; the fast corner is ff at -40 C and 1.95 V, beyond the highest of 1.89 V
export SIMQ_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SIMQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SIMQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# timing repair once the tree is built, with the ports timed against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SIMQ_FLOW)/post_cts.tcl

# figures for the bench, written after extraction
export POST_FINAL_REPORT_TCL = $(SIMQ_FLOW)/report.tcl

export NUM_CORES = 2
