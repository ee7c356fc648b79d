# Cairn block check runner
# Runs one check of checks.tcl on a database file or, for the register check,
# on a synthesised netlist read with the platform's and Cairn's LEF and tt
# Liberty:
#   CAIRN_CHECK=rails|metal2 CAIRN_DB=FILE openroad -no_init -exit block/check.tcl
#   CAIRN_CHECK=registers CAIRN_NETLIST=FILE CAIRN_TOP=MODULE CAIRN_FLOP=CELL \
#     openroad -no_init -exit block/check.tcl
source [file join [file dirname [info script]] checks.tcl]

# Arguments
proc cairn_argument { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "check: $name is not set"
    exit 2
  }
  return $::env($name)
}
set check [cairn_argument CAIRN_CHECK]
switch $check {
  rails { set procedure cairn_rail_faults }
  metal2 { set procedure cairn_metal2_faults }
  registers { }
  default {
    puts "check: unknown check $check, which is rails, metal2 or registers"
    exit 2
  }
}

# Register check on a netlist
if { $check eq "registers" } {
  set path [cairn_argument CAIRN_NETLIST]
  set top [cairn_argument CAIRN_TOP]
  set flop [cairn_argument CAIRN_FLOP]
  set home [file dirname [file dirname [file normalize [info script]]]]
  set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
  set lefs [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef {*}[glob $home/lef/*.lef]]
  set libraries [list $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib $home/lib/cairn_mos_tt.lib]
  foreach file [list {*}$lefs {*}$libraries $path] {
    if { ![file isfile $file] || ![file readable $file] } {
      puts "check: cannot read $file"
      exit 1
    }
  }
  foreach lef $lefs {
    read_lef $lef
  }
  foreach liberty $libraries {
    read_liberty $liberty
  }
  if { [catch { read_verilog $path; link_design $top } message] } {
    puts "check: cannot link $top from $path: $message"
    exit 1
  }
  puts "check: registers on $path"
  set registers [cairn_registers]
  foreach register $registers {
    lassign $register name cell
    puts "check: register $name is $cell"
  }
  set faults [cairn_register_faults $registers $flop]
} else {

  # Database
  set path [cairn_argument CAIRN_DB]
  if { ![file isfile $path] || ![file readable $path] } {
    puts "check: cannot read database $path"
    exit 1
  }

  # A database of the runner's own, which OpenROAD does not tear down at exit. A
  # read that stops half way leaves a database that would crash that teardown.
  set database [odb::dbDatabase_create]
  if { [catch { odb::read_db $database $path } message] } {
    puts "check: cannot read database $path: $message"
    exit 1
  }
  set chip [$database getChip]
  set block [expr {$chip eq "NULL" ? "NULL" : [$chip getBlock]}]
  if { $block eq "NULL" } {
    puts "check: database $path holds no block"
    exit 1
  }
  puts "check: $check on $path"
  set faults [$procedure $block]
}

# Verdict
foreach fault $faults {
  puts "check: $fault"
}
if { [llength $faults] > 0 } {
  puts "check: $check failed with [llength $faults] faults"
  exit 1
}
puts "check: $check passed"
exit 0
