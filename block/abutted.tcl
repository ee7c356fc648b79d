# Abutted Cairn cells
# Runs after after_pdn.tcl has made the CairnSite rows. Pairs of Cairn cells
# are fixed side by side, so that every run of the block routes cells that
# abut: each cell beside itself in R0 and MY, and the cells beside each other.

set block [ord::get_db_block]
set pairs {
  {{cairn_tspclath_1 R0} {cairn_tspclath_1 R0}}
  {{cairn_tspclath_1 R0} {cairn_tspclath_1 MY}}
  {{cairn_tspclatl_1 R0} {cairn_tspclatl_1 MY}}
  {{cairn_tspclath_1 MY} {cairn_tspclatl_1 R0}}
  {{cairn_tspcdff_1 R0} {cairn_tspcdff_1 MY}}
  {{cairn_tspcdff_1 MY} {cairn_tspclath_1 R0}}
}

# Instances of each cell, in name order
set instances [dict create]
foreach inst [$block getInsts] {
  dict lappend instances [[$inst getMaster] getName] [list [$inst getName] $inst]
}
set needed [dict create]
foreach pair $pairs {
  foreach member $pair {
    dict incr needed [lindex $member 0]
  }
}
dict for {cell count} $needed {
  set found [expr {[dict exists $instances $cell] ? [llength [dict get $instances $cell]] : 0}]
  if { $found < $count } {
    error "abutted: $found $cell found, $count needed"
  }
  dict set instances $cell [lsort -index 0 [dict get $instances $cell]]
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
set taken [dict create]
foreach pair $pairs {
  set width 0
  set members {}
  foreach member $pair {
    lassign $member cell orient
    set index [expr {[dict exists $taken $cell] ? [dict get $taken $cell] : 0}]
    dict set taken $cell [expr {$index + 1}]
    lassign [lindex [dict get $instances $cell] $index] name inst
    lappend members [list $name $inst $orient]
    incr width [[$inst getMaster] getWidth]
  }
  set row ""
  foreach candidate $rows {
    lassign $candidate y x row_object
    set site_width [[$row_object getSite] getWidth]
    if { [lsearch $used $y] < 0 && [$row_object getSiteCount] * $site_width >= $width + 2 * $site_width } {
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
  foreach member $members {
    lassign $member name inst orient
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    utl::report "Fixed $name at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um in $orient"
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
}
