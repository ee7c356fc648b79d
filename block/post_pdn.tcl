# Cairn block after the power grid
# The Cairn rows and rail check, then this block's abutted Cairn cells.
source [file join [file dirname [info script]] after_pdn.tcl]
source [file join [file dirname [info script]] abutted.tcl]
