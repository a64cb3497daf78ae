# ==========================================================================
# config.mk  OpenROAD-flow-scripts design of the routed test block
# ==========================================================================

PROJECT_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = su_block
export DESIGN_NICKNAME = su_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/build/netlist/su_block.v
export SDC_FILE      = $(PROJECT_ROOT)/block/constraint.sdc

# --------------------------------------------------------------------------
# Library views
# --------------------------------------------------------------------------

# the library's cells in the block, a list that the project's Makefile also reads
BLOCK_CELLS = su_xnx2_1 su_fa_1 su_latbit_1

# the platform builds LIB_FILES from the typical list, so ADDITIONAL_LIBS alone is never read
export ADDITIONAL_LEFS     = $(BLOCK_CELLS:%=$(PROJECT_ROOT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/lib/sumcell_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(BLOCK_CELLS:%=$(PROJECT_ROOT)/build/gds/%.gds)

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# the platform's power ring needs a core of about 100 um
export DIE_AREA  = 0 0 160.32 160.02
export CORE_AREA = 20.16 20.16 140.16 139.86

export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/block/keep_columns.tcl
export MAKE_TRACKS       = $(PROJECT_ROOT)/block/make_tracks.tcl
export FASTROUTE_TCL     = $(PROJECT_ROOT)/block/fastroute.tcl

# --------------------------------------------------------------------------
# Place, clock tree and fill
# --------------------------------------------------------------------------

export PLACE_DENSITY    = 0.60
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells beside the rails break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
