# Stock flow settings for the node logic

export DESIGN_NAME        = zebrel_logic
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ZEBREL_ROOT)/rtl/zebrel_*.sv))
export SDC_FILE           = $(ZEBREL_ROOT)/bench/flow/zebrel_logic.sdc

# Repair and report at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floor for short wires
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.8

# Map adders to gates. The kit's full-adder cells, chained as ripple carries, missed the clk_fb half-cycle
# paths by several ns at ss_100C_1v60.
export ADDER_MAP_FILE :=
