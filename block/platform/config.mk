KIT_DIR = $(PDK_ROOT)/ihp-sg13g2
KIT_PLATFORM_DIR = $(FLOW_HOME)/platforms/ihp-sg13g2

# TECHNOLOGY AND CELLS
# The site LEF must be read before the cell LEFs, which name its site.
export TECH_LEF = $(KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/ring12_site.lef
export ADDITIONAL_LEFS += $(addprefix $(PLATFORM_DIR)/lef/,invgr_1.lef a21oigr_1.lef tapgr.lef fillgr_1.lef trsd_1.lef)
export GDS_FILES = $(addprefix $(PLATFORM_DIR)/gds/,invgr_1.gds a21oigr_1.gds tapgr.gds fillgr_1.gds trsd_1.gds)

export CORNERS = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/inlaycell_tt_1p20V_25C.lib
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/inlaycell_ss_1p08V_125C.lib
export LIB_FILES = $(TT_LIB_FILES)

export DONT_USE_CELLS =
export TAP_CELL_NAME = tapgr
export FILL_CELLS = fillgr_1

# NO BUFFER OR TIE CELL
# Nothing may insert a buffer or a tie cell while the library has neither. The resize step's repair_design
# and CTS have no switch of their own, so platform.tcl skips every repair and CTS while there is no buffer.
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PLATFORM_TCL = $(PLATFORM_DIR)/platform.tcl

# FLOORPLAN
export PLACE_SITE = ring12
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# FINISH
# The flow's Makefile looks for a layer map only among its own platforms, so the kit's map is given here.
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT_DIR)/libs.tech/klayout/tech/sg13g2.map
export RCX_RULES = $(KIT_PLATFORM_DIR)/rcx_patterns.rules
