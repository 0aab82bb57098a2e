# Procedures that the layout checks share

# Run a check and write its one result line to a file, since Magic's stdout
# is unreliable in batch. A check that stops with an error fails.
proc check_main {name check path} {
    drc off
    if {[catch {$check} line]} {
        set line "$name: FAIL check stopped: [lindex [split $line \n] 0]"
    }
    set file [open $path w]
    puts $file $line
    close $file
    quit -noprompt
}

# Read a layout and load one cell of it. Returns a failure line, or nothing
# when the cell is loaded and holds something.
proc check_open {name layout cell} {
    if {![file readable $layout]} {
        return "$name: FAIL cannot read $layout"
    }
    gds read $layout
    if {$cell ni [cellname list allcells]} {
        return "$name: FAIL no cell $cell in $layout"
    }
    load $cell
    select top cell
    set bounds [select bbox]
    if {[llength [instance list children]] == 0 && $bounds eq {0 0 1 1}} {
        return "$name: FAIL cell $cell in $layout is empty"
    }
    return ""
}

# Flatten the loaded cell into a new cell and load it. Returns the new cell's
# name and bounds.
proc check_flatten {name} {
    while {$name in [cellname list allcells]} {append name _}
    flatten $name
    load $name
    select top cell
    set bounds [select bbox]
    select clear
    return [list $name $bounds]
}

# Rectangles of one CIF layer over the whole loaded cell, in internal units
proc check_layer {layer bounds} {
    box values {*}$bounds
    feedback clear
    cif see $layer
    set rectangles {}
    set count [feedback count]
    for {set i 1} {$i <= $count} {incr i} {
        feedback find $i
        lappend rectangles [box values]
    }
    feedback clear
    return $rectangles
}
