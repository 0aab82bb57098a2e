# Guard ring check for layout/check/ring, which passes its arguments and the
# result file's path in RING_* variables.

source [file join [file dirname [info script]] common.tcl]

# Index of every coordinate in a sorted list
proc ring_index {coordinates name} {
    upvar $name index
    set i 0
    foreach value $coordinates {
        set index($value) $i
        incr i
    }
}

# Flood fill over the compressed grid from every free cell inside the box.
# Walls are the cells of tap of the given type; the fill spreads to all
# eight neighbours, so that a corner leak counts as open. Returns 1 when the
# fill stays off the grid's border, 0 when it reaches it and -1 when the box
# holds no free cell.
proc ring_closed {xs ys box taps wells type} {
    ring_index $xs xindex
    ring_index $ys yindex
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # cells in each layer
    foreach {name rectangles} [list tap $taps well $wells] {
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            for {set i $xindex($x0)} {$i < $xindex($x1)} {incr i} {
                for {set j $yindex($y0)} {$j < $yindex($y1)} {incr j} {
                    set ${name}($i,$j) 1
                }
            }
        }
    }
    foreach key [array names tap] {
        set in_well [info exists well($key)]
        if {($type eq "n") == $in_well} {
            set wall($key) 1
        }
    }

    # seeds inside the box
    lassign $box bx0 by0 bx1 by1
    set queue {}
    for {set i $xindex($bx0)} {$i < $xindex($bx1)} {incr i} {
        for {set j $yindex($by0)} {$j < $yindex($by1)} {incr j} {
            if {![info exists wall($i,$j)]} {
                set seen($i,$j) 1
                lappend queue $i $j
            }
        }
    }
    if {[llength $queue] == 0} {return -1}

    # spread
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set key "[expr {$i + $di}],[expr {$j + $dj}]"
            if {![info exists seen($key)] && ![info exists wall($key)]} {
                set seen($key) 1
                lappend queue [expr {$i + $di}] [expr {$j + $dj}]
            }
        }
    }
    return 1
}

proc ring_check {} {
    set layout $::env(RING_LAYOUT)
    set cell $::env(RING_CELL)
    set name $::env(RING_BOX)
    set type $::env(RING_TYPE)
    if {$type ni {p n}} {
        return "ring: FAIL tap type must be p or n, not '$type'"
    }

    # layout and cell
    set failure [check_open ring $layout $cell]
    if {$failure ne ""} {
        return $failure
    }

    # box instance
    set children [instance list children]
    if {$name ni $children} {
        return "ring: FAIL no instance $name in $cell"
    }
    select clear
    select cell $name
    set box [select bbox]
    select clear

    # tap and well shapes of the flattened cell
    lassign [check_flatten ring_check_flat] flat bounds
    cif ostyle gdsii
    set taps [check_layer TAP $bounds]
    set wells [check_layer NWELL $bounds]

    # compressed grid with a free frame around the layout
    lassign $bounds lx0 ly0 lx1 ly1
    set xs [list [expr {$lx0 - 1}] [expr {$lx1 + 1}]]
    set ys [list [expr {$ly0 - 1}] [expr {$ly1 + 1}]]
    foreach rectangle [concat $taps $wells [list $box]] {
        lassign $rectangle x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # verdict
    set closed [ring_closed $xs $ys $box $taps $wells $type]
    if {$closed < 0} {
        return "ring: FAIL instance $name in $cell holds no area outside tap"
    }
    if {$closed} {
        return "ring: closed $type-tap ring around $name"
    }
    set other [expr {$type eq "p" ? "n" : "p"}]
    if {[ring_closed $xs $ys $box $taps $wells $other] == 1} {
        return "ring: FAIL the ring around $name is $other-tap, not $type-tap"
    }
    return "ring: FAIL no closed $type-tap ring around $name"
}

check_main ring ring_check $::env(RING_RESULT)
