# Block check test floorplan
# Builds a small floorplan from the environment:
#   CAIRN_TOP    cairn_small, kit_small or flops_small, from cairn_small.v
#   CAIRN_GRID   block (block/pdn.tcl, pdngen, block/after_pdn.tcl),
#                platform (the platform's pdn.tcl with the CairnSite rows in
#                place, and pdngen) or none
#   CAIRN_OUT    database written
set cases [file dirname [file normalize [info script]]]
set root [file normalize [file join $cases .. .. ..]]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

# Libraries
read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]
read_lef [file join $root lef cairn_site.lef]
read_lef [file join $root lef cairn_tspclath_1.lef]

# Netlist
read_verilog [file join $cases cairn_small.v]
link_design $::env(CAIRN_TOP)

# Floorplan
# The core is wide enough for two TopMetal1 stripes, 75.6 um apart, inside the
# ring.
initialize_floorplan -die_area {0 0 160 160} -core_area {20 20 140 140} \
  -site CoreSite -additional_sites CairnSite
make_tracks

# Power grid
switch $::env(CAIRN_GRID) {
  block {
    source [file join $root block pdn.tcl]
    pdngen
    source [file join $root block after_pdn.tcl]
  }
  platform {
    source [file join $platform pdn.tcl]
    pdngen
  }
  none { }
  default {
    error "floorplan: unknown grid $::env(CAIRN_GRID), which is block, platform or none"
  }
}

write_db $::env(CAIRN_OUT)
puts "floorplan: wrote $::env(CAIRN_TOP) with grid $::env(CAIRN_GRID) to $::env(CAIRN_OUT)"
