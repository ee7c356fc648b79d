# Register check after synthesis
# Names the cell of every register of the synthesised netlist, in the log and
# in registers.txt among the flow's reports, and stops the flow unless every
# register is the flip-flop that CAIRN_FLOP names.
source [file join [file dirname [info script]] checks.tcl]

set registers [cairn_registers]
set listing [open $::env(REPORTS_DIR)/registers.txt w]
foreach register $registers {
  lassign $register name cell
  utl::report "register $name is $cell"
  puts $listing "$name $cell"
}
close $listing
utl::report "[llength $registers] registers, listed in $::env(REPORTS_DIR)/registers.txt"
cairn_require "register check" [cairn_register_faults $registers $::env(CAIRN_FLOP)]
