export DESIGN_NAME = agc_monitor
export PLATFORM = sky130hd

MONITOR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(MONITOR_FLOW)/../rtl/agc_monitor.sv
export SDC_FILE = $(MONITOR_FLOW)/agc_monitor.sdc
export SYNTH_HDL_FRONTEND = slang

# adders mapped to the kit's full-adder cells ripple through the window sum and miss setup at the slow corner
export ADDER_MAP_FILE :=

# both corners; flow/run.sh names their Liberty files, which its timing sessions read too
export CORNERS = slow fast
$(if $(SLOW_LIB_FILES),,$(error SLOW_LIB_FILES is not set: run the flow through flow/run.sh))
$(if $(FAST_LIB_FILES),,$(error FAST_LIB_FILES is not set: run the flow through flow/run.sh))
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

# spread cells apart so that detailed routing starts with fewer met1 shorts
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair waits for the tree, from whose mean arrival the port delays count
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MONITOR_FLOW)/post_cts.tcl
export MONITOR_SDC = $(SDC_FILE)
