# Array of the cell in TILE_GDS, tiled with the arguments in TILE_ARGUMENTS.
# Findings go to TILE_RESULT, one a line, ending with "done"; an error ends it
# with "error" and the message.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set result [open $env(TILE_RESULT) w]

proc record {text} {
    puts $::result $text
    flush $::result
}

if {[catch {
    source [file join $root layout lib tile.tcl]
    drc off
    if {![file readable $env(TILE_GDS)]} {error "no layout $env(TILE_GDS)"}
    gds read $env(TILE_GDS)
    set cell [lindex $env(TILE_ARGUMENTS) 0]

    # the cell's own boxes
    if {$cell in [cellname list allcells]} {
        record "abutment [sca::abutment_box $cell]"
        load $cell
        select top cell
        record "extent [sca::microns [box values]]"
        select clear
    }

    # TILE_SHIFT, "name dx dy" in um, moves one instance after tiling
    load array -silent
    set placed [sca::tile {*}$env(TILE_ARGUMENTS)]
    if {[info exists env(TILE_SHIFT)] && $env(TILE_SHIFT) ne ""} {
        lassign $env(TILE_SHIFT) name dx dy
        if {[select cell $name] ne $name} {error "no instance $name to shift"}
        if {$dx != 0} {move [expr {$dx < 0 ? "left" : "right"}] [format %.3fum [expr {abs($dx)}]]}
        if {$dy != 0} {move [expr {$dy < 0 ? "down" : "up"}] [format %.3fum [expr {abs($dy)}]]}
        select clear
    }

    # instances as Magic holds them
    dict for {name place} $placed {
        select cell $name
        record "instance $name $place [sca::microns [box values]]"
        select clear
    }
    record done
} message]} {
    record "error $message"
}
close $result
quit -noprompt
