# Array tiler. Instances of a loaded cell abut on its abutment box, which is
# Magic's FIXED_BBOX property (written to GDS as the boundary layer 235/4 and
# read back from it), or else its bounding box.

source [file join [file dirname [info script]] device.tcl]

# Read a built cell from its GDS in the build folder under root
proc sca::read_built {root cell} {
    set layout [file join $root build gds $cell.gds]
    if {![file readable $layout]} {
        error "no layout $layout: build $cell first"
    }
    sca::magic gds read $layout
    if {$cell ni [sca::magic cellname list allcells]} {
        error "$layout holds no cell $cell"
    }
}

# Abutment box of a loaded cell in its own coordinates, in um
proc sca::abutment_box {cell} {
    if {$cell ni [sca::magic cellname list allcells]} {
        error "cell '$cell' is not loaded"
    }
    set box [sca::magic cellname property $cell FIXED_BBOX]

    # Magic measures a cell's bounding box only in the window, so the cell is
    # shown for a moment and the window goes back to the edit cell
    if {$box eq ""} {
        set parent [sca::magic cellname list self]
        sca::magic load $cell
        sca::magic select top cell
        set box [sca::magic box values]
        sca::magic select clear
        sca::magic load $parent
    }

    return [sca::microns $box]
}

# Place one instance of a loaded cell in the edit cell, named, with the lower
# left corner of its oriented abutment box at (x, y) in um. Orientations are
# Magic's: 0, v (mirrored about x), h (mirrored about y) and 180.
proc sca::place {cell name x y orientation} {
    set parent [sca::magic cellname list self]
    if {$parent eq $cell} {
        error "sca::place: cannot place '$cell' in itself"
    }
    if {$orientation ni {0 v h 180}} {
        error "sca::place: orientation must be 0, v, h or 180, not '$orientation'"
    }

    # getcell puts the lower left corner of the oriented abutment box at the
    # box tool's lower left corner. Magic reports a refused placement or name
    # only as a message, so each step is checked through the selection.
    if {[sca::magic select cell $name] ne ""} {
        error "sca::place: '$parent' already holds an instance $name"
    }
    sca::box $x $y $x $y
    set use [sca::magic getcell $cell $orientation]
    if {$use eq ""} {
        error "sca::place: Magic placed no $cell at $x $y"
    }
    sca::magic select cell $use
    sca::magic identify $name
    if {[sca::magic select cell $name] ne $name} {
        error "sca::place: Magic did not name the instance at $x $y $name"
    }
    sca::magic select clear
}

# Rectangle {x0 y0 x1 y1} of a cell, in its own um, where it lands in an
# instance whose oriented abutment box has its lower left corner at (x, y)
proc sca::placed_rect {rect abutment x y orientation} {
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
    return [list {*}[lmap value [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] {format %.3f $value}]]
}

# Port rectangles of a loaded cell in its own um, as a dict of name to
# {x0 y0 x1 y1}. findlabel leaves the box where it was when a name is
# missing, so the names are checked on the port list; both commands need
# the cell in the window.
proc sca::port_rects {cell names} {
    set parent [sca::magic cellname list self]
    sca::magic load $cell
    sca::magic box 0 0 0 0
    set ports {}
    for {set index [sca::magic port first]} {$index >= 0} {set index [sca::magic port $index next]} {
        lappend ports [sca::magic port $index name]
    }
    set rects [dict create]
    foreach name $names {
        if {$name ni $ports} {
            error "$cell has no port $name, only [join $ports {, }]"
        }
        sca::magic findlabel $name
        dict set rects $name [sca::microns [sca::magic box values]]
    }
    if {$parent ne $cell && $parent ne "(UNNAMED)"} {
        sca::magic load $parent
    }
    return $rects
}

# Place rows x columns instances of a loaded cell in the edit cell, abutted on
# the abutment box, the first at the origin. -mirror takes rows, columns or
# both: every odd row is mirrored about x, every odd column about y. Returns a
# dict of instance name to the lower left corner of its abutment box in um and
# its orientation.
proc sca::tile {cell rows columns args} {
    set options [sca::options sca::tile [list -origin {0 0} -mirror {} -name $cell] $args]
    foreach {name value} [list rows $rows columns $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "sca::tile: $name must be a whole number of at least 1, not '$value'"
        }
    }
    set mirror [dict get $options -mirror]
    foreach axis $mirror {
        if {$axis ni {rows columns}} {
            error "sca::tile: -mirror takes rows and columns, not '$axis'"
        }
    }
    if {[llength [dict get $options -origin]] != 2} {
        error "sca::tile: -origin takes x and y, not '[dict get $options -origin]'"
    }
    lassign [dict get $options -origin] origin_x origin_y
    lassign [sca::abutment_box $cell] x0 y0 x1 y1
    set pitch_x [expr {$x1 - $x0}]
    set pitch_y [expr {$y1 - $y0}]
    if {$pitch_x <= 0 || $pitch_y <= 0} {
        error "sca::tile: cell '$cell' has an empty abutment box $x0 $y0 $x1 $y1"
    }

    set placed [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set about_x [expr {"rows" in $mirror && $row % 2}]
            set about_y [expr {"columns" in $mirror && $column % 2}]
            set orientation [dict get {00 0 10 v 01 h 11 180} $about_x$about_y]
            set x [format %.3f [sca::snap [expr {$origin_x + $column * $pitch_x}]]]
            set y [format %.3f [sca::snap [expr {$origin_y + $row * $pitch_y}]]]
            set name "[dict get $options -name]_row${row}_column${column}"
            sca::place $cell $name $x $y $orientation
            dict set placed $name [list $x $y $orientation]
        }
    }
    return $placed
}
