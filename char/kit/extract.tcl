# Kit cell extraction

# Magic runs this in the folder that takes the netlist, with the kit's magicrc, as make kit-lib does.
# CAIRN_KIT_GDS names the kit's GDS and CAIRN_KIT_CELL the cell, and it writes CELL.ext and CELL.spice.
# Every setting below is sign-off's for Cairn's cells, so that the two netlists are alike.

crashbackups stop
if {[catch {
    set gds $env(CAIRN_KIT_GDS)
    set cell $env(CAIRN_KIT_CELL)

    # Layout
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    expand

    # Devices and coupling capacitance, with no resistance
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all

    # Netlist
    ext2spice -o $cell.spice
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
puts "extract: wrote $cell.spice"
quit -noprompt
