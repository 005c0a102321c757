# Mode decoder through the stock flow

LOGIC_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = mode_decoder
export DESIGN_NICKNAME = mode_decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/../rtl/mode_decoder.sv
export SDC_FILE      = $(LOGIC_DIR)/constraint.sdc

# Time and repair both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock grid places its TopMetal stripes at a pitch of 75.6 um from an
# offset of 13.6 um, so the core is made 60 um square to hold one of each
# (PDN-0185 on a smaller core).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3
