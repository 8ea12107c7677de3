export DESIGN_NAME     = dcl_sync
export DESIGN_NICKNAME = dcl_sync
export PLATFORM        = sky130hd

LOGIC_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(LOGIC_DIR)/dcl_sync.sv
export SDC_FILE           = $(LOGIC_DIR)/dcl_sync.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 0
export ABC_CLOCK_PERIOD_IN_PS = 100000

# SLOW AND FAST CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.5
export HOLD_SLACK_MARGIN = 0.05
export OR_SEED           = 1
export NUM_CORES         = 2
export DONT_BUFFER_PORTS = 1

# Every transistor of this block is simulated in each run of the macro: keep to the smallest drive
# of every cell.
export DONT_USE_CELLS += $(foreach size,3 4 6 8 12 16,sky130_fd_sc_hd__*_$(size))
export SYNTH_INSBUF      = 0
export GPL_TIMING_DRIVEN = 0
export CTS_ARGS          = -clk_nets hi_n
