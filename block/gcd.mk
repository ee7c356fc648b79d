# gcd flow configuration
# The platform's gcd with its own settings, read from its folder, and every
# register the flip-flop that CAIRN_FLOP names.

GCD_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk
include $(GCD_HOME)/cairn.mk

# Register check after synthesis
export POST_SYNTH_TCL = $(CAIRN_HOME)/block/after_synth.tcl
