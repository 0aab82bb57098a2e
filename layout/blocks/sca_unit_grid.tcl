# sca_unit_grid: an array of sca_unit from the tiler, each instance's ports
# labelled in the top cell by row and column, for sign-off of the tiler.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_unit_grid.tcl

set rows 4
set columns 4
set mirror {}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib tile.tcl]
set cell sca_unit_grid
set unit sca_unit
set own_ports {top bot g c}
set shared_port vss

# Rectangle of the unit cell, in um, where it lands in an instance whose
# oriented abutment box has its lower left corner at (x, y)
proc placed_rect {rect abutment x y orientation} {
    lassign $rect x0 y0 x1 y1
    lassign $abutment ax0 ay0 ax1 ay1
    if {$orientation in {h 180}} {
        set xs [list [expr {$x + $ax1 - $x1}] [expr {$x + $ax1 - $x0}]]
    } else {
        set xs [list [expr {$x + $x0 - $ax0}] [expr {$x + $x1 - $ax0}]]
    }
    if {$orientation in {v 180}} {
        set ys [list [expr {$y + $ay1 - $y1}] [expr {$y + $ay1 - $y0}]]
    } else {
        set ys [list [expr {$y + $y0 - $ay0}] [expr {$y + $y1 - $ay0}]]
    }
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

drc off
set layout [file join $root build gds $unit.gds]
if {![file readable $layout]} {
    error "no layout $layout: build $unit first"
}
gds read $layout
if {$unit ni [cellname list allcells]} {
    error "$layout holds no cell $unit"
}

# Port labels of the unit cell in its own um. findlabel leaves the box where
# it was when a name is missing, so the names are checked on the port list.
# Both commands need the box in the window first.
load $unit
box 0 0 0 0
set names {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend names [port $index name]
}
set port_rects [dict create]
foreach name [list {*}$own_ports $shared_port] {
    if {$name ni $names} {
        error "$unit has no port $name, only [join $names {, }]"
    }
    findlabel $name
    dict set port_rects $name [sca::microns [box values]]
}
set abutment [sca::abutment_box $unit]

# Array
cellname rename (UNNAMED) $cell
load $cell
set placed [sca::tile $unit $rows $columns -mirror $mirror]

# Ports on metal1, where the instances' pads lie. The substrate joins every
# instance's vss, so one label names it.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [dict get $placed ${unit}_row${row}_column${column}] x y orientation
        foreach name $own_ports {
            sca::port ${name}_${row}_${column} \
                {*}[placed_rect [dict get $port_rects $name] $abutment $x $y $orientation]
        }
    }
}
lassign [dict get $placed ${unit}_row0_column0] x y orientation
sca::port $shared_port {*}[placed_rect [dict get $port_rects $shared_port] $abutment $x $y $orientation]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
