# Cairn block checks
# Procedures that read an OpenROAD block and return a list of faults, one line
# each. An empty list is a pass. check.tcl runs them on a database file, and the
# flow's hooks run them on the block in memory.

# Power and ground nets
proc cairn_supply_nets { block } {
  set nets {}
  foreach net [$block getNets] {
    if { [$net getSigType] eq "POWER" || [$net getSigType] eq "GROUND" } {
      lappend nets $net
    }
  }
  return $nets
}

# Cairn cells, those whose site is CairnSite
proc cairn_is_cell { inst } {
  set site [[$inst getMaster] getSite]
  return [expr {$site ne "NULL" && [$site getName] eq "CairnSite"}]
}

proc cairn_cells { block } {
  set cells {}
  foreach inst [$block getInsts] {
    if { [cairn_is_cell $inst] } {
      lappend cells $inst
    }
  }
  return $cells
}

# Rows of one site, as lists of bottom, top, orientation, left and right
proc cairn_rows_of_site { block site_name } {
  set rows {}
  foreach row [$block getRows] {
    if { [[$row getSite] getName] ne $site_name } {
      continue
    }
    set box [$row getBBox]
    lappend rows [list [$box yMin] [$box yMax] [$row getOrient] [$box xMin] [$box xMax]]
  }
  return $rows
}

# Rail check
# The Metal1 rails must alternate VSS and VDD every CoreSite row height, must
# lie on every CoreSite row edge, and must agree with the rows. A kit cell in R0
# has VSS on its bottom edge, so a CoreSite row in R0 wants VSS below and VDD
# above, and one in MX the other way round. A CairnSite row wants VSS on both
# edges.
proc cairn_rail_faults { block } {
  set faults {}
  set tech [[$block getDataBase] getTech]
  set metal1 [$tech findLayer Metal1]
  set core_site_rows [cairn_rows_of_site $block CoreSite]
  if { [llength $core_site_rows] == 0 } {
    return [list "no CoreSite rows"]
  }
  set row_height [expr {[lindex $core_site_rows 0 1] - [lindex $core_site_rows 0 0]}]

  # Rails by centre
  set rails [dict create]
  set spans [dict create]
  foreach net [cairn_supply_nets $block] {
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if { [$wire isVia] || [$wire getTechLayer] ne $metal1 } {
          continue
        }
        if { [$wire getDX] <= [$wire getDY] } {
          continue
        }
        set centre [expr {([$wire yMin] + [$wire yMax]) / 2}]
        dict lappend rails $centre [$net getName]
        dict lappend spans $centre [list [$wire xMin] [$wire xMax]]
      }
    }
  }
  if { [dict size $rails] == 0 } {
    return [list "no Metal1 rails on a power or ground net"]
  }

  # One net at each centre
  set rail_net [dict create]
  foreach centre [lsort -integer [dict keys $rails]] {
    set nets [lsort -unique [dict get $rails $centre]]
    if { [llength $nets] > 1 } {
      lappend faults "rails of [join $nets { and }] share y = [cairn_um $block $centre] um"
    }
    dict set rail_net $centre [lindex $nets 0]
  }

  # Alternation every row height
  set previous ""
  foreach centre [lsort -integer [dict keys $rail_net]] {
    set net [dict get $rail_net $centre]
    if { $previous ne "" } {
      lassign $previous previous_centre previous_net
      set step [expr {$centre - $previous_centre}]
      if { $step != $row_height } {
        lappend faults "rails at y = [cairn_um $block $previous_centre] and\
          [cairn_um $block $centre] um are [cairn_um $block $step] um apart, not\
          [cairn_um $block $row_height]"
      }
      if { $net eq $previous_net } {
        lappend faults "rails at y = [cairn_um $block $previous_centre] and\
          [cairn_um $block $centre] um are both $net"
      }
    }
    set previous [list $centre $net]
  }

  # Rails the rows want
  set wanted {}
  foreach row $core_site_rows {
    lassign $row bottom top orient left right
    if { $orient eq "R0" } {
      lappend wanted [list $bottom VSS CoreSite $left $right] [list $top VDD CoreSite $left $right]
    } else {
      lappend wanted [list $bottom VDD CoreSite $left $right] [list $top VSS CoreSite $left $right]
    }
  }
  foreach row [cairn_rows_of_site $block CairnSite] {
    lassign $row bottom top orient left right
    lappend wanted [list $bottom VSS CairnSite $left $right] [list $top VSS CairnSite $left $right]
    lappend wanted [list [expr {($bottom + $top) / 2}] VDD CairnSite $left $right]
  }
  set reported [dict create]
  foreach item $wanted {
    lassign $item y net site left right
    if { [dict exists $reported $y,$net,$left,$right] } {
      continue
    }
    dict set reported $y,$net,$left,$right 1
    if { ![dict exists $rail_net $y] } {
      lappend faults "no rail at y = [cairn_um $block $y] um, where a $site row wants $net"
      continue
    }
    if { [dict get $rail_net $y] ne $net } {
      lappend faults "the rail at y = [cairn_um $block $y] um is [dict get $rail_net $y],\
        where a $site row wants $net"
    }

    # Reach along the row
    set covered $left
    foreach span [lsort -integer -index 0 [dict get $spans $y]] {
      lassign $span xl xh
      if { $xl <= $covered } {
        set covered [expr {max($covered, $xh)}]
      }
    }
    if { $covered < $right } {
      lappend faults "the rail at y = [cairn_um $block $y] um leaves the $site row from\
        x = [cairn_um $block $covered] to [cairn_um $block $right] um uncovered"
    }
  }
  return $faults
}

# Database units as microns
proc cairn_um { block value } {
  set per_um [$block getDbUnitsPerMicron]
  return [format %g [expr {double($value) / $per_um}]]
}

# A master box placed by an instance, as xl yl xh yh
# A row cell is placed in R0, MX, MY or R180.
proc cairn_placed_box { inst box } {
  set master [$inst getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  lassign [$inst getLocation] x y
  set xl [$box xMin]
  set yl [$box yMin]
  set xh [$box xMax]
  set yh [$box yMax]
  switch [$inst getOrient] {
    R0 { }
    MX { lassign [list [expr {$height - $yh}] [expr {$height - $yl}]] yl yh }
    MY { lassign [list [expr {$width - $xh}] [expr {$width - $xl}]] xl xh }
    R180 {
      lassign [list [expr {$height - $yh}] [expr {$height - $yl}]] yl yh
      lassign [list [expr {$width - $xh}] [expr {$width - $xl}]] xl xh
    }
    default {
      error "[$inst getName] is placed in [$inst getOrient], which a row cell cannot take"
    }
  }
  return [list [expr {$xl + $x}] [expr {$yl + $y}] [expr {$xh + $x}] [expr {$yh + $y}]]
}

# Power shapes on one layer, as xl yl xh yh net
proc cairn_supply_shapes { block layer } {
  set shapes {}
  foreach net [cairn_supply_nets $block] {
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if { ![$wire isVia] } {
          if { [$wire getTechLayer] eq $layer } {
            lappend shapes [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax] [$net getName]]
          }
          continue
        }
        set via [$wire getBlockVia]
        if { $via eq "NULL" } {
          set via [$wire getTechVia]
        }
        lassign [$wire getViaXY] x y
        foreach box [$via getBoxes] {
          if { [$box getTechLayer] eq $layer } {
            lappend shapes [list [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}] \
              [expr {[$box xMax] + $x}] [expr {[$box yMax] + $y}] [$net getName]]
          }
        }
      }
    }
  }

  # A via stack gives one pad twice, once from each via
  return [lsort -unique $shapes]
}

# Metal2 clearance check
# No Metal2 of a Cairn cell, pin or obstruction, may touch a power shape or come
# nearer to it than the kit's Metal2 spacing.
proc cairn_metal2_faults { block } {
  set faults {}
  set tech [[$block getDataBase] getTech]
  set metal2 [$tech findLayer Metal2]
  set power [cairn_supply_shapes $block $metal2]

  # Farthest reach of the spacing table
  # The table grows with width and run, so a shape at least this far away in x
  # or in y cannot be too near, and its spacing is not looked up.
  set reach [expr {max([$metal2 getSpacing], [$metal2 getSpacing 1000000000 1000000000])}]
  set cells 0
  foreach inst [cairn_cells $block] {
    set master [$inst getMaster]
    incr cells
    if { ![$inst isPlaced] } {
      lappend faults "[$inst getName] is not placed"
      continue
    }

    # Metal2 of the cell
    set boxes {}
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if { [$box getTechLayer] eq $metal2 } {
            lappend boxes [list [$mterm getName] $box]
          }
        }
      }
    }
    foreach box [$master getObstructions] {
      if { [$box getTechLayer] eq $metal2 } {
        lappend boxes [list obstruction $box]
      }
    }

    if { [llength $boxes] == 0 } {
      continue
    }

    # Power shapes within reach of the cell's Metal2
    set placed {}
    foreach item $boxes {
      lassign $item what box
      lappend placed [list $what {*}[cairn_placed_box $inst $box]]
    }
    set left [tcl::mathfunc::min {*}[lmap item $placed {lindex $item 1}]]
    set bottom [tcl::mathfunc::min {*}[lmap item $placed {lindex $item 2}]]
    set right [tcl::mathfunc::max {*}[lmap item $placed {lindex $item 3}]]
    set top [tcl::mathfunc::max {*}[lmap item $placed {lindex $item 4}]]
    set near {}
    foreach shape $power {
      lassign $shape pxl pyl pxh pyh
      if { $pxl - $right < $reach && $left - $pxh < $reach && $pyl - $top < $reach && $bottom - $pyh < $reach } {
        lappend near $shape
      }
    }

    # Against each of them
    # The spacing wanted is the kit's spacing table at the wider shape's width
    # and the two shapes' parallel run.
    foreach item $placed {
      lassign $item what xl yl xh yh
      foreach shape $near {
        lassign $shape pxl pyl pxh pyh net
        set dx [expr {max(0, $pxl - $xh, $xl - $pxh)}]
        set dy [expr {max(0, $pyl - $yh, $yl - $pyh)}]
        if { $dx >= $reach || $dy >= $reach } {
          continue
        }
        set width [expr {max(min($xh - $xl, $yh - $yl), min($pxh - $pxl, $pyh - $pyl))}]
        set run [expr {max(0, min($xh, $pxh) - max($xl, $pxl), min($yh, $pyh) - max($yl, $pyl))}]
        set wanted [$metal2 getSpacing $width $run]
        if { $dx == 0 && $dy == 0 } {
          lappend faults "[$inst getName] ([$master getName]) Metal2 of $what at\
            ([cairn_um $block $xl] [cairn_um $block $yl]) touches $net at\
            ([cairn_um $block $pxl] [cairn_um $block $pyl])"
        } elseif { $dx * $dx + $dy * $dy < $wanted * $wanted } {
          lappend faults "[$inst getName] ([$master getName]) Metal2 of $what at\
            ([cairn_um $block $xl] [cairn_um $block $yl]) is\
            [cairn_um $block [expr {hypot($dx, $dy)}]] um from $net at\
            ([cairn_um $block $pxl] [cairn_um $block $pyl]), under the Metal2 spacing\
            of [cairn_um $block $wanted] um"
        }
      }
    }
  }
  if { $cells == 0 } {
    lappend faults "no Cairn cell in the block"
  }
  return $faults
}

# Registers of the linked netlist, as sorted pairs of instance and cell
proc cairn_registers {} {
  set registers {}
  foreach register [all_registers -cells] {
    lappend registers [list [get_full_name $register] [get_property $register ref_name]]
  }
  return [lsort -index 0 $registers]
}

# Register check
# Every register is the flip-flop named, and there is at least one.
proc cairn_register_faults { registers flop } {
  set faults {}
  set count 0
  foreach register $registers {
    lassign $register name cell
    if { $cell eq $flop } {
      incr count
    } else {
      lappend faults "register $name is $cell, not $flop"
    }
  }
  if { $count == 0 } {
    lappend faults "no register is $flop"
  }
  return $faults
}

# Report a check's faults, and stop with an error if there are any
proc cairn_require { check faults } {
  foreach fault $faults {
    utl::report "$check: $fault"
  }
  if { [llength $faults] > 0 } {
    error "$check: [llength $faults] faults"
  }
  utl::report "$check: passed"
}
