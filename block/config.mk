# Cairn block flow configuration
export DESIGN_NAME = cairn_block
export DESIGN_NICKNAME = cairn_block
export PLATFORM = ihp-sg13g2

export CAIRN_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(CAIRN_HOME)/block/cairn_block.v
export SDC_FILE = $(CAIRN_HOME)/block/cairn_block.sdc

# Cairn views
CAIRN_CELLS = cairn_tspclath_1 cairn_tspclatl_1 cairn_tspcdff_1

# The design names its Cairn cells. Without this, synthesis maps the kit flip-flops of the
# launch and capture registers onto cairn_tspcdff_1, which is smaller.
export DONT_USE_CELLS += cairn_tspcdff_1
export ADDITIONAL_SITES = CairnSite
export ADDITIONAL_LEFS = $(CAIRN_HOME)/lef/cairn_site.lef $(foreach cell,$(CAIRN_CELLS),$(CAIRN_HOME)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(CAIRN_HOME)/lib/cairn_mos_tt.lib
export ADDITIONAL_GDS = $(foreach cell,$(CAIRN_CELLS),$(CAIRN_HOME)/build/gds/$(cell).gds)

# The platform reads its Liberty files by corner, not ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(CAIRN_HOME)/lib/cairn_mos_tt.lib
export ADDITIONAL_SLOW_LIBS = $(CAIRN_HOME)/lib/cairn_mos_ss.lib
export ADDITIONAL_FAST_LIBS = $(CAIRN_HOME)/lib/cairn_mos_ff.lib

# Floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Power grid drawn from the CoreSite rows, with CairnSite rows cut under the stripes,
# and pairs of Cairn cells fixed abutted
export PDN_TCL = $(CAIRN_HOME)/block/pdn.tcl
export POST_PDN_TCL = $(CAIRN_HOME)/block/post_pdn.tcl

# Metal2 clearance after each placement
export POST_DETAIL_PLACE_TCL = $(CAIRN_HOME)/block/after_place.tcl
export POST_CTS_TCL = $(CAIRN_HOME)/block/after_place.tcl

# No placement padding, as in a user's block, so that cells abut
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 0
