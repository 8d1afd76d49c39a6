export DESIGN_NAME = vref_testctl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))

# the bench synthesises with flow/synth.tcl, the script that make netlist uses, and hands
# the flow its netlist, so the flow's own Yosys step only copies it
export VERILOG_FILES = $(FLOW_DIR)../rtl/vref_testctl.sv
export SYNTH_NETLIST_FILES = $(SYNTH_NETLIST)
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# VDIG runs from 1.6 to 1.95 V over 0 to 85 C
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
