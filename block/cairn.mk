# Cairn for a flow design
#
# A design of OpenROAD-flow-scripts on the ihp-sg13g2 platform takes Cairn with
# the flip-flop that synthesis may use and one include line, at the end of its
# config.mk:
#
#   export CAIRN_FLOP = cairn_tspcdff_1
#   include /path/to/cairn/block/cairn.mk
#
# Every other flip-flop, the kit's and Cairn's, is then marked don't-use. The
# GDS of the Cairn cells comes from the clone's build/gds/, which make writes.

CAIRN_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export CAIRN_HOME

ifneq ($(PLATFORM),ihp-sg13g2)
  $(error cairn.mk: Cairn serves the ihp-sg13g2 platform, and PLATFORM is "$(PLATFORM)")
endif

# Cairn views
CAIRN_CELLS = cairn_tspclath_1 cairn_tspclatl_1 cairn_tspcdff_1
export ADDITIONAL_SITES += CairnSite
export ADDITIONAL_LEFS += $(CAIRN_HOME)/lef/cairn_site.lef $(foreach cell,$(CAIRN_CELLS),$(CAIRN_HOME)/lef/$(cell).lef)
export ADDITIONAL_LIBS += $(CAIRN_HOME)/lib/cairn_mos_tt.lib
export ADDITIONAL_GDS += $(foreach cell,$(CAIRN_CELLS),$(CAIRN_HOME)/build/gds/$(cell).gds)

# The platform reads its Liberty files by corner, not ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS += $(CAIRN_HOME)/lib/cairn_mos_tt.lib
export ADDITIONAL_SLOW_LIBS += $(CAIRN_HOME)/lib/cairn_mos_ss.lib
export ADDITIONAL_FAST_LIBS += $(CAIRN_HOME)/lib/cairn_mos_ff.lib

# Flip-flops
# The flow reads this file in every step, so the list is made once and handed
# on to the steps through the environment.
ifeq ($(CAIRN_FLOP),)
  $(error cairn.mk: name the flip-flop that synthesis may use, as in CAIRN_FLOP = cairn_tspcdff_1)
endif
export CAIRN_FLOP
CAIRN_KIT_LIBERTY = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ifeq ($(origin CAIRN_FLIP_FLOPS),undefined)
  CAIRN_FLIP_FLOPS := $(shell python3 $(CAIRN_HOME)/block/liberty.py flip-flops \
    $(CAIRN_KIT_LIBERTY) $(CAIRN_HOME)/lib/cairn_mos_tt.lib)
  export CAIRN_FLIP_FLOPS
endif
ifeq ($(CAIRN_FLIP_FLOPS),)
  $(error cairn.mk: no flip-flop found in $(CAIRN_KIT_LIBERTY) and $(CAIRN_HOME)/lib/cairn_mos_tt.lib)
endif
ifeq ($(filter $(CAIRN_FLOP),$(CAIRN_FLIP_FLOPS)),)
  $(error cairn.mk: $(CAIRN_FLOP) is no flip-flop of the kit's or Cairn's Liberty, whose flip-flops are $(CAIRN_FLIP_FLOPS))
endif
export DONT_USE_CELLS += $(filter-out $(CAIRN_FLOP),$(CAIRN_FLIP_FLOPS))

# Power grid drawn from the CoreSite rows, then the CairnSite rows cut under the stripes
export PDN_TCL = $(CAIRN_HOME)/block/pdn.tcl
export POST_PDN_TCL = $(CAIRN_HOME)/block/after_pdn.tcl

# Metal2 clearance after each placement
export POST_DETAIL_PLACE_TCL = $(CAIRN_HOME)/block/after_place.tcl
export POST_CTS_TCL = $(CAIRN_HOME)/block/after_place.tcl
