# Block timing and power
# OpenSTA inside OpenROAD times a block database at tt, ss and ff and writes a
# short Markdown report. Setup is judged at tt and ss, hold at all three
# corners. The report also gives the power at tt, the core area and the area
# of the registers.
#
#   CAIRN_HOME=. CAIRN_TIMING_DB=FILE CAIRN_TIMING_SDC=FILE [CAIRN_TIMING_SPEF=FILE]
#   [CAIRN_TIMING_LIBERTY="tt {FILE...} ss {FILE...} ff {FILE...}"]
#   CAIRN_TIMING_OUT=FOLDER CAIRN_TIMING_RUN="TEXT" openroad -no_init -exit block/timing.tcl
#
# With CAIRN_TIMING_PENDING=FILE, a check with negative slack whose row
# timing:DESIGN:CORNER:CHECK stands in that pending list is reported as open and
# does not fail the script, and such a row whose check passes fails it.
#
# Without CAIRN_TIMING_LIBERTY each corner reads the kit's Liberty and Cairn's.
# OpenSTA links a cell to the first library that defines it, while a later
# library of the same corner takes over its power, so a list that replaces a
# kit cell must hold no other file that defines it, and the script fails when
# one does. Without a SPEF file the parasitics are estimated from placement,
# and the report says so.

# Arguments
foreach name {CAIRN_HOME CAIRN_TIMING_DB CAIRN_TIMING_SDC CAIRN_TIMING_OUT CAIRN_TIMING_RUN} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "timing: $name is not set"
    exit 2
  }
}
set home $::env(CAIRN_HOME)
set out $::env(CAIRN_TIMING_OUT)
set spef ""
if { [info exists ::env(CAIRN_TIMING_SPEF)] } {
  set spef $::env(CAIRN_TIMING_SPEF)
}
foreach path [list $::env(CAIRN_TIMING_DB) $::env(CAIRN_TIMING_SDC) {*}$spef] {
  if { ![file readable $path] } {
    puts "timing: cannot read $path"
    exit 1
  }
}
file mkdir $out

# Input activity for power
# Every input but the clock toggles this often per clock period, with OpenSTA
# propagating activity through the logic and the registers.
set input_activity 0.1

# Corners, what each judges, and their Liberty files
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {
  tt {setup hold}
  ss {setup hold}
  ff {hold}
}
set libraries [dict create \
  tt [list $kit/sg13g2_stdcell_typ_1p20V_25C.lib $home/lib/cairn_mos_tt.lib] \
  ss [list $kit/sg13g2_stdcell_slow_1p08V_125C.lib $home/lib/cairn_mos_ss.lib] \
  ff [list $kit/sg13g2_stdcell_fast_1p32V_m40C.lib $home/lib/cairn_mos_ff.lib]]
if { [info exists ::env(CAIRN_TIMING_LIBERTY)] && $::env(CAIRN_TIMING_LIBERTY) ne "" } {
  if { [catch { dict size $::env(CAIRN_TIMING_LIBERTY) }] } {
    puts "timing: CAIRN_TIMING_LIBERTY is not a list of corners and their files"
    exit 2
  }
  set libraries $::env(CAIRN_TIMING_LIBERTY)
  if { [lsort [dict keys $libraries]] ne [lsort [dict keys $corners]] } {
    puts "timing: CAIRN_TIMING_LIBERTY names [lsort [dict keys $libraries]], not tt, ss and ff"
    exit 2
  }
}
define_corners {*}[dict keys $corners]
set library_names [dict create]
dict for {corner checks} $corners {
  foreach path [dict get $libraries $corner] {
    if { ![file readable $path] } {
      puts "timing: cannot read $path"
      exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if { ![regexp -line {^\s*library\s*\(\s*"?([^\s")]+)"?\s*\)} $text -> name] } {
      puts "timing: $path holds no library group"
      exit 1
    }
    dict lappend library_names $corner $name
    read_liberty -corner $corner $path
  }
}

# Design
read_db $::env(CAIRN_TIMING_DB)
read_sdc $::env(CAIRN_TIMING_SDC)
set_propagated_clock [all_clocks]
if { $spef ne "" } {
  read_spef $spef
  set parasitics "extracted, from [file tail $spef]"
} else {
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
  estimate_parasitics -placement
  set parasitics "estimated from placement, with the platform's layer RC"
}
set block [ord::get_db_block]
set design [$block getName]

# Each cell of the block in exactly one library at each corner
set masters [dict create]
foreach inst [$block getInsts] {
  dict set masters [[$inst getMaster] getName] 1
}
set faults 0
dict for {corner names} $library_names {
  set defined [dict create]
  foreach name $names {
    foreach cell [get_lib_cells $name/*] {
      dict lappend defined [get_name $cell] $name
    }
  }
  foreach master [lsort [dict keys $masters]] {
    if { ![dict exists $defined $master] } {
      puts "timing: no Liberty file read at $corner defines $master"
      incr faults
    } elseif { [llength [dict get $defined $master]] > 1 } {
      puts "timing: $master is defined at $corner by [join [dict get $defined $master] { and }],\
        and OpenSTA would take one of them unseen"
      incr faults
    }
  }
}
if { $faults > 0 } {
  exit 1
}

# Unconstrained or unclocked points would pass unseen
if { ![check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks] } {
  puts "timing: check_setup found clock pins without a clock, endpoints without a constraint or loops"
  exit 1
}

# Checks
set rows {}
set negative [dict create]
dict for {corner checks} $corners {
  foreach check $checks {
    set delay [expr {$check eq "setup" ? "max" : "min"}]
    set slack [worst_slack -corner $corner -$delay]
    set total [total_negative_slack -corner $corner -$delay]
    set path_file $out/${corner}_$check.txt
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
      -fields {slew cap input_pins} -format full_clock_expanded > $path_file
    set endpoint [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    set pin [get_full_name [$endpoint pin]]
    set slack_ns [format %.3f $slack]
    lappend rows [list $corner $check $slack_ns [format %.3f $total] $pin]
    puts "timing: $corner $check worst slack $slack_ns ns at $pin"
    if { $slack < 0 } {
      dict set negative "$corner:$check" 1
    }

    # Setup at the flip-flops and outputs, which latch borrowing does not hide
    if { $check eq "setup" } {
      set ends [concat [all_registers -edge_triggered -data_pins] [all_outputs]]
      set endpoint [lindex [find_timing_paths -corner $corner -path_delay max -to $ends -sort_by_slack] 0]
      set slack [get_property $endpoint slack]
      set pin [get_full_name [$endpoint pin]]
      lappend rows [list $corner "setup, flip-flops and outputs" [format %.3f $slack] "" $pin]
      puts "timing: $corner setup at flip-flops and outputs worst slack [format %.3f $slack] ns at $pin"
      if { $slack < 0 } {
        dict set negative "$corner:$check" 1
      }
    }
  }
}

# Cells of the block
set cairn_cells 0
set kit_cells 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match cairn_* $master] } {
    incr cairn_cells
  } elseif { [[$inst getMaster] isCore] && ![string match *fill* $master] && ![string match *decap* $master] } {
    incr kit_cells
  }
}

# Areas
# The core is the database's core box, and a register's area is its master's
# box from the LEF.
set per_um [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $per_um / $per_um}]
set register_area 0.0
set register_cells [dict create]
set register_libraries [dict create]
foreach register [all_registers -cells] {
  set cell [get_property $register ref_name]
  set master [[ord::get_db] findMaster $cell]
  if { $master eq "NULL" } {
    puts "timing: register [get_full_name $register] is $cell, which no LEF holds"
    exit 1
  }
  set register_area [expr {$register_area + double([$master getWidth]) * [$master getHeight] / $per_um / $per_um}]
  dict incr register_cells $cell
  set library [get_name [get_property [get_property $register liberty_cell] library]]
  dict set register_libraries "$cell from $library" 1
}
if { [dict size $register_cells] == 0 } {
  puts "timing: the block holds no register"
  exit 1
}
set register_counts {}
dict for {cell count} $register_cells {
  lappend register_counts "$count $cell"
}
puts "timing: core area [format %.1f $core_area] um², registers [join $register_counts {, }],\
  [format %.1f $register_area] um²"

# Power at tt
set_power_activity -input -activity $input_activity
report_power -corner tt > $out/power_tt.txt
report_power -corner tt -format json -digits 6 > $out/power_tt.json
set json [read [set channel [open $out/power_tt.json]]]
close $channel
set power [dict create]
foreach group {Total Sequential} {
  if { ![regexp "\"$group\": \{\[^\}\]*\"total\": (\[-+.eE0-9\]+)" $json -> watts] } {
    puts "timing: no $group total in $out/power_tt.json"
    exit 1
  }
  dict set power $group [expr {$watts * 1e6}]
}
puts "timing: tt power [format %.2f [dict get $power Total]] µW, registers\
  [format %.2f [dict get $power Sequential]] µW, at input activity $input_activity"

# Report
set report [open $out/timing.md w]
puts $report "# Timing of $design"
puts $report ""
puts $report "Generated by block/timing.tcl. $::env(CAIRN_TIMING_RUN)"
puts $report ""
puts $report "| Item | Value |"
puts $report "| --- | --- |"
puts $report "| Database | [file tail $::env(CAIRN_TIMING_DB)] |"
puts $report "| Parasitics | $parasitics |"
puts $report "| Clock period | [format %.3f [get_property [lindex [all_clocks] 0] period]] ns |"
dict for {corner checks} $corners {
  set names {}
  foreach path [dict get $libraries $corner] {
    lappend names [file tail $path]
  }
  puts $report "| Liberty at $corner | [join $names {, }] |"
}
puts $report "| Cairn cells | $cairn_cells |"
puts $report "| Kit cells, fill and decap aside | $kit_cells |"
puts $report "| Registers | [join $register_counts {, }] |"
puts $report "| Register cells at tt | [join [dict keys $register_libraries] {, }] |"
puts $report "| Core area | [format %.1f $core_area] um² |"
puts $report "| Register area | [format %.1f $register_area] um² |"
puts $report "| Input activity | $input_activity per clock period on every input but the clock |"
puts $report "| Power at tt | [format %.2f [dict get $power Total]] µW |"
puts $report "| Power at tt, registers | [format %.2f [dict get $power Sequential]] µW |"
puts $report ""
puts $report "| Corner | Check | Worst slack (ns) | Total negative slack (ns) | Worst endpoint |"
puts $report "| --- | --- | --- | --- | --- |"
foreach row $rows {
  puts $report "| [join $row { | }] |"
}
puts $report ""
puts $report "A Cairn latch that borrows time shows zero setup slack at its D pin, and the path from its Q carries the rest, which the rows for flip-flops and outputs give."
puts $report "The power is OpenSTA's report_power at tt, in the run's folder with the paths behind each row, one file for each corner and check."
close $report
puts "timing: wrote $out/timing.md"
# Open rows of the pending list
set open [dict create]
if { [info exists ::env(CAIRN_TIMING_PENDING)] && $::env(CAIRN_TIMING_PENDING) ne "" } {
  set pending_path $::env(CAIRN_TIMING_PENDING)
  if { [catch {open $pending_path} pending_file] } {
    puts "timing: cannot read the pending list $pending_path"
    exit 1
  }
  set number 0
  foreach line [split [read $pending_file] "\n"] {
    incr number
    if { ![regexp {^timing:} $line] } {
      continue
    }
    if { ![regexp {^timing:([^:\s]+):(tt|ss|ff):(setup|hold)\s+\S} $line -> row_design row_corner row_check] } {
      puts "timing: $pending_path:$number is a timing row that names no design, corner, setup or hold and reason"
      exit 1
    }
    if { $row_design eq $design } {
      dict set open "$row_corner:$row_check" $number
    }
  }
  close $pending_file
}

# Verdict
set failed 0
dict for {key number} $open {
  if { ![dict exists $negative $key] } {
    puts "timing: $pending_path holds timing:$design:$key at line $number, and that check passes, so the row must go"
    incr failed
  }
}
set unlisted 0
dict for {key _} $negative {
  if { [dict exists $open $key] } {
    puts "timing: $key has negative slack, open in the pending list as timing:$design:$key"
  } else {
    incr unlisted
  }
}
if { $unlisted > 0 } {
  puts "timing: $unlisted checks with negative slack"
  incr failed
}
if { $failed > 0 } {
  exit 1
}
exit 0
