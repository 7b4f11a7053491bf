PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = trit_reg4
export PLATFORM = inlaycell
export PLATFORM_DIR = $(PROJECT_DIR)/build/platform/inlaycell

# The block is structural, so Yosys maps nothing and the netlist is taken in as it is.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/block/trit_reg4.v
export SDC_FILE = $(PROJECT_DIR)/block/trit_reg4.sdc

# FLOORPLAN
# The core lies on the 0.48 um site grid and holds four 5.04 um rows. The margins hold the power ring.
export DIE_AREA = 0 0 67.20 30.24
export CORE_AREA = 4.80 5.04 62.40 25.20
export PLACE_DENSITY = 0.70
