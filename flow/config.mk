export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sram_ctrl.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The flow repairs both Liberty corners that the slack rows read.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The registered address drives the decoder straight from its flop, which saves the port
# buffer's 0.3 ns at the slow corner.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The slow-corner paths to active and the address are clock latency plus clock to Q, so the
# 24 flops behind the clock gate hang on 16x clock buffers only.
export CTS_ARGS = -root_buf sky130_fd_sc_hd__clkbuf_16 -buf_list sky130_fd_sc_hd__clkbuf_16 -repair_clock_nets
