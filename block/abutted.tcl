# Abutted Cairn latches
# Runs after after_pdn.tcl has made the CairnSite rows. Two pairs of
# cairn_tspclath_1 are fixed side by side, R0 beside R0 and R0 beside MY, so
# that every run of the block routes latches that abut.

set block [ord::get_db_block]
set pairs {{R0 R0} {R0 MY}}

# Latches, in name order
set latches {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] eq "cairn_tspclath_1" } {
    lappend latches [list [$inst getName] $inst]
  }
}
set latches [lsort -index 0 $latches]
if { [llength $latches] < 2 * [llength $pairs] } {
  error "abutted: [llength $latches] cairn_tspclath_1 found, [expr {2 * [llength $pairs]}] needed"
}

# R0 rows, bottom up
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] eq "CairnSite" && [$row getOrient] eq "R0" } {
    lappend rows [list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] $row]
  }
}
set rows [lsort -integer -index 0 [lsort -integer -index 1 $rows]]

# Each pair two sites in from the left end of its row
set used {}
set index 0
foreach pair $pairs {
  set row ""
  foreach candidate $rows {
    lassign $candidate y x row_object
    set needed [expr {2 + 2 * [[[lindex $latches 0 1] getMaster] getWidth] / [[$row_object getSite] getWidth]}]
    if { [lsearch $used $y] < 0 && [$row_object getSiteCount] >= $needed } {
      set row $row_object
      lappend used $y
      break
    }
  }
  if { $row eq "" } {
    error "abutted: no free CairnSite row of orientation R0 holds a pair"
  }
  lassign [$row getOrigin] x y
  set x [expr {$x + 2 * [[$row getSite] getWidth]}]
  foreach orient $pair {
    lassign [lindex $latches $index] name inst
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    utl::report "Fixed $name at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um in $orient"
    set x [expr {$x + [[$inst getMaster] getWidth]}]
    incr index
  }
}
