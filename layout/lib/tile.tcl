# Array tiler. Instances of a loaded cell abut on its abutment box, which is
# Magic's FIXED_BBOX property (written to GDS as the boundary layer 235/4 and
# read back from it), or else its bounding box.

source [file join [file dirname [info script]] device.tcl]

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

# Place rows x columns instances of a loaded cell in the edit cell, abutted on
# the abutment box, the first at the origin. -mirror takes rows, columns or
# both: every odd row is mirrored about x, every odd column about y. Returns a
# dict of instance name to the lower left corner of its abutment box in um and
# its orientation.
proc sca::tile {cell rows columns args} {
    set options [dict create -origin {0 0} -mirror {} -name $cell]
    if {[llength $args] % 2} {
        error "sca::tile: option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "sca::tile: unknown option '$key', known are [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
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
    set parent [sca::magic cellname list self]
    if {$parent eq $cell} {
        error "sca::tile: cannot place '$cell' in itself"
    }

    lassign [sca::abutment_box $cell] x0 y0 x1 y1
    set pitch_x [expr {$x1 - $x0}]
    set pitch_y [expr {$y1 - $y0}]
    if {$pitch_x <= 0 || $pitch_y <= 0} {
        error "sca::tile: cell '$cell' has an empty abutment box $x0 $y0 $x1 $y1"
    }

    # getcell puts the lower left corner of the oriented abutment box at the
    # box tool's lower left corner
    set placed [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set about_x [expr {"rows" in $mirror && $row % 2}]
            set about_y [expr {"columns" in $mirror && $column % 2}]
            set orientation [dict get {00 0 10 v 01 h 11 180} $about_x$about_y]
            set x [format %.3f [sca::snap [expr {$origin_x + $column * $pitch_x}]]]
            set y [format %.3f [sca::snap [expr {$origin_y + $row * $pitch_y}]]]
            set name "[dict get $options -name]_row${row}_column${column}"

            # Magic reports a refused placement or name only as a message,
            # so each step is checked through the selection
            if {[sca::magic select cell $name] ne ""} {
                error "sca::tile: '$parent' already holds an instance $name"
            }
            sca::box $x $y $x $y
            set use [sca::magic getcell $cell $orientation]
            if {$use eq ""} {
                error "sca::tile: Magic placed no $cell at $x $y"
            }
            sca::magic select cell $use
            sca::magic identify $name
            if {[sca::magic select cell $name] ne $name} {
                error "sca::tile: Magic did not name the instance at $x $y $name"
            }
            sca::magic select clear
            dict set placed $name [list $x $y $orientation]
        }
    }
    return $placed
}
