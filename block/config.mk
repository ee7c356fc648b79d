# Cairn block flow configuration
export DESIGN_NAME = cairn_block
export DESIGN_NICKNAME = cairn_block
export PLATFORM = ihp-sg13g2

BLOCK_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/cairn_block.v
export SDC_FILE = $(BLOCK_HOME)/cairn_block.sdc

# Floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# No placement padding, as in a user's block, so that cells abut
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 0

# Cairn, with the kit's flip-flop for the registers that synthesis infers
# The Cairn flip-flops of the design are instantiated by name.
export CAIRN_FLOP = sg13g2_dfrbpq_1
include $(BLOCK_HOME)/cairn.mk

# This block's pairs of abutted Cairn cells, after the Cairn rows
export POST_PDN_TCL = $(BLOCK_HOME)/post_pdn.tcl
