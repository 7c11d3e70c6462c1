# ringcount on the jisync platform, from the project's root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/ringcount/config.mk
export DESIGN_NAME = ringcount
export PLATFORM = jisync
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))/../../platform/jisync)
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(BLOCK_DIR)/ringcount.v
export SDC_FILE = $(BLOCK_DIR)/ringcount.sdc
export WORK_HOME ?= $(abspath $(BLOCK_DIR)/../../build/block/ringcount)

export DIE_AREA = 0 0 44.16 40.8
export CORE_AREA = 5.52 4.08 38.64 36.72

export OR_SEED = 1
export SYNTH_HIERARCHICAL = 0

export JISYNC_DONT_TOUCH = ring_inv* ring_buf div_ff0 div_inv0 sync2 tie
export JISYNC_DONT_TOUCH_NETS = ring_n*

# Placement is driven by wire length alone. Timing-driven placement on the
# ring's unbroken loop did not finish when it was tried, before the Liberty
# had delays, and it has not been tried since.
export GPL_TIMING_DRIVEN = 0
