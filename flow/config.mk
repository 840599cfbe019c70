# ARKOSE-BIAS SAR on sky130hd

export DESIGN_NAME = ab_sar
export DESIGN_NICKNAME = ab_sar
export PLATFORM = sky130hd

SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the SystemVerilog source with slang
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/ab_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW_DIR)/ab_sar.sdc

# Repair timing at both corners
# Take both corners at -40 C, where the kit's flip-flops are slowest at 1.6 V and fastest at
# 1.95 V, the kit's nearest supply to 2.0 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.25 ns, because no kit Liberty reaches the 2.0 V end of the supply
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT = 100

# Run the repair after clock tree synthesis from a hook that lifts the hold buffer cap
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/cts_repair.tcl

# Fill 30% of the core with cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
