# Dummy gate check for layout/check/dummies, which passes its arguments, a
# work folder and the result file's path in DUMMIES_* variables.

source [file join [file dirname [info script]] common.tcl]

set dummies_grid_nm 5

proc dummies_root {name i} {
    upvar $name parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# Groups of rectangles that overlap or share an edge, as lists of indices.
# Rectangles that meet only at a corner stay apart, as Magic connects them.
proc dummies_groups {rectangles} {
    set count [llength $rectangles]
    set starts {}
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
        lappend starts [list [lindex $rectangles $i 0] $i]
    }
    set order {}
    foreach start [lsort -integer -index 0 $starts] {
        lappend order [lindex $start 1]
    }

    # sweep along x
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $rectangles $i] ax0 ay0 ax1 ay1
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rectangles $j] bx0 by0 bx1 by1
            if {$bx0 > $ax1} break
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($across > 0 && $along >= 0) || ($across >= 0 && $along > 0)} {
                set parent([dummies_root parent $i]) [dummies_root parent $j]
            }
        }
    }

    for {set i 0} {$i < $count} {incr i} {
        lappend members([dummies_root parent $i]) $i
    }
    set groups {}
    foreach root [lsort -integer [array names members]] {
        lappend groups $members($root)
    }
    return $groups
}

proc dummies_bounds {rectangles} {
    lassign [lindex $rectangles 0] x0 y0 x1 y1
    foreach rectangle $rectangles {
        lassign $rectangle rx0 ry0 rx1 ry1
        set x0 [expr {min($x0, $rx0)}]
        set y0 [expr {min($y0, $ry0)}]
        set x1 [expr {max($x1, $rx1)}]
        set y1 [expr {max($y1, $ry1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc dummies_um {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f [expr {$value * $::dummies_nm / 1000.0}]]
    }
    return [join $result " "]
}

# Lengths in internal units that differ by less than one grid step
proc dummies_equal {a b} {
    return [expr {round(abs($a - $b) * $::dummies_nm) < $::dummies_grid_nm}]
}

# Devices of an .ext file as dicts of their marker box and the canonical
# names of their body, gate and diffusion terminals
proc dummies_devices {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    # node aliases
    foreach line $lines {
        if {[lindex $line 0] in {merge equiv}} {
            lassign $line keyword a b
            foreach name [list $a $b] {
                if {![info exists parent($name)]} {set parent($name) $name}
            }
            set parent([dummies_root parent $a]) [dummies_root parent $b]
        }
    }

    set devices {}
    foreach line $lines {
        if {[lindex $line 0] eq "fet"} {
            error "the extraction holds a device line of the old fet form"
        }
        if {[lindex $line 0] ne "device"} continue
        set box [lrange $line 3 6]
        set fields [lrange $line 7 end]
        while {[llength $fields] && [string first = [lindex $fields 0]] >= 0} {
            set fields [lrange $fields 1 end]
        }
        set body [lindex $fields 0]
        if {[info exists parent($body)]} {set body [dummies_root parent $body]}
        set terminals {}
        foreach {name length attributes} [lrange $fields 1 end] {
            if {[info exists parent($name)]} {set name [dummies_root parent $name]}
            lappend terminals $name
        }
        lappend devices [dict create box $box body $body terminals $terminals line $line \
            parsed [expr {[llength $fields] % 3 == 1}]]
    }
    return $devices
}

# A dummy is held off with its gate on its body, or on its own diffusion at
# Vgs = 0. Returns the failure, or an empty string.
proc dummies_gate_off {name side gate} {
    lassign [dict get $gate terminals] poly diffusion
    set body [dict get $gate body]
    if {$poly eq $body || $poly eq $diffusion} {return ""}
    return "$name, $side: dummy gate on $poly, neither its body $body nor its diffusion $diffusion"
}

# First failure of one strip, or an empty string. Each gate is a dict of
# its box, body and terminals, the gate first.
proc dummies_strip {name gates} {
    if {[llength $gates] == 1} {
        set terminals [lrange [dict get [lindex $gates 0] terminals] 1 end]
        if {[llength [lsort -unique $terminals]] == 1} {
            return [dummies_gate_off $name "only gate" [lindex $gates 0]]
        }
        return "$name, only gate: no dummy, drain and source not shorted ([join $terminals { and }])"
    }

    # direction from gates that follow one another without overlap
    set disjoint {}
    foreach axis {0 1} {
        set sorted [lsort -integer -index $axis [lmap gate $gates {dict get $gate box}]]
        set apart 1
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            if {[lindex $sorted $i $axis] < [lindex $sorted $i-1 $axis+2]} {set apart 0}
        }
        lappend disjoint $apart
    }
    switch -- $disjoint {
        {1 0} {set axis 0; set ends {left right}}
        {0 1} {set axis 1; set ends {bottom top}}
        default {return "$name is not a straight strip along x or y, which the check does not judge"}
    }
    set gates [lsort -command [list dummies_order $axis] $gates]

    # gate lengths and spacings along the strip
    set lengths {}
    set spaces {}
    set dummies {}
    set previous {}
    foreach gate $gates {
        set box [dict get $gate box]
        lappend lengths [expr {[lindex $box $axis+2] - [lindex $box $axis]}]
        if {$previous ne {}} {
            lappend spaces [expr {[lindex $box $axis] - [lindex $previous $axis+2]}]
        }
        set previous $box
        set terminals [lrange [dict get $gate terminals] 1 end]
        lappend dummies [expr {[llength [lsort -unique $terminals]] == 1}]
    }
    if {0 ni $dummies} {
        foreach index {0 end} side $ends {
            set failure [dummies_gate_off $name "$side end" [lindex $gates $index]]
            if {$failure ne ""} {return $failure}
        }
        return ""
    }

    # Each end is compared with the inner gates, so that a wrong end does not
    # make the other fail. The pitch is the least spacing between inner
    # gates. A strip with too few inner gates leaves only the other end.
    set last [expr {[llength $gates] - 1}]
    set inner_lengths [lrange $lengths 1 end-1]
    set inner_spaces [lrange $spaces 1 end-1]
    foreach end {0 1} {
        set index [expr {$end ? $last : 0}]
        set side "[lindex $ends $end] end"
        set gate [lindex $gates $index]
        if {![lindex $dummies $index]} {
            set terminals [lrange [dict get $gate terminals] 1 end]
            return "$name, $side: no dummy, drain and source not shorted ([join $terminals { and }])"
        }
        set failure [dummies_gate_off $name $side $gate]
        if {$failure ne ""} {return $failure}

        set length [lindex $lengths $index]
        set others $inner_lengths
        if {[llength $others] == 0} {
            set others [lindex $lengths [expr {$last - $index}]]
        }
        set others [lsort -integer $others]
        set shortest [lindex $others 0]
        set longest [lindex $others end]
        if {![dummies_equal $length $shortest] || ![dummies_equal $length $longest]} {
            set against [dummies_um $shortest]
            if {$longest != $shortest} {append against " to [dummies_um $longest]"}
            return "$name, $side: dummy of wrong length, [dummies_um $length] um against $against um"
        }

        set space [lindex $spaces [expr {$end ? "end" : 0}]]
        if {[llength $inner_spaces]} {
            set pitch [tcl::mathfunc::min {*}$inner_spaces]
        } else {
            set pitch [lindex $spaces [expr {$end ? 0 : "end"}]]
        }
        if {![dummies_equal $space $pitch]} {
            return "$name, $side: dummy at wrong pitch, [dummies_um $space] um from its neighbour against [dummies_um $pitch] um"
        }
    }
    return ""
}

proc dummies_order {axis a b} {
    return [expr {[lindex [dict get $a box] $axis] - [lindex [dict get $b box] $axis]}]
}

proc dummies_check {} {
    set layout $::env(DUMMIES_LAYOUT)
    set cell $::env(DUMMIES_CELL)

    # layout and cell
    set failure [check_open dummies $layout $cell]
    if {$failure ne ""} {
        return $failure
    }

    # Flattened cell without labels, so that two regions carrying labels of
    # one name are two nets, as they are on the wafer
    lassign [check_flatten dummies_check_flat] flat bounds
    box values {*}$bounds
    erase labels

    # nets
    cd $::env(DUMMIES_WORK)
    extract no all
    extract all
    set extraction [file join $::env(DUMMIES_WORK) $flat.ext]
    if {![file readable $extraction]} {
        return "dummies: FAIL magic wrote no extraction of $cell"
    }
    set devices [dummies_devices $extraction]

    # diffusion strips and gates
    cif ostyle gdsii
    set ::dummies_nm [expr {[cif scale out] * 1000.0}]
    set diffusion [check_layer DIFF $bounds]
    set poly [check_layer POLY $bounds]
    set strips {}
    set strip_of {}
    foreach group [dummies_groups $diffusion] {
        foreach member $group {dict set strip_of $member [llength $strips]}
        lappend strips [dummies_bounds [lmap member $group {lindex $diffusion $member}]]
    }
    set pieces {}
    set piece_strip {}
    foreach p $poly {
        lassign $p px0 py0 px1 py1
        set d 0
        foreach r $diffusion {
            lassign $r dx0 dy0 dx1 dy1
            set x0 [expr {max($px0, $dx0)}]
            set y0 [expr {max($py0, $dy0)}]
            set x1 [expr {min($px1, $dx1)}]
            set y1 [expr {min($py1, $dy1)}]
            if {$x0 < $x1 && $y0 < $y1} {
                lappend pieces [list $x0 $y0 $x1 $y1]
                lappend piece_strip [dict get $strip_of $d]
            }
            incr d
        }
    }
    if {[llength $pieces] == 0} {
        return "dummies: FAIL cell $cell holds no transistor"
    }

    # gates with their devices
    set gates {}
    foreach group [dummies_groups $pieces] {
        set rectangles [lmap member $group {lindex $pieces $member}]
        set box [dummies_bounds $rectangles]
        lassign $box x0 y0 x1 y1
        set area 0
        foreach rectangle $rectangles {
            lassign $rectangle rx0 ry0 rx1 ry1
            incr area [expr {($rx1 - $rx0) * ($ry1 - $ry0)}]
        }
        set at "gate at [dummies_um [list $x0 $y0]] um"
        if {$area != ($x1 - $x0) * ($y1 - $y0)} {
            return "dummies: FAIL $at is not a rectangle, which the check does not judge"
        }
        set found {}
        foreach device $devices {
            lassign [dict get $device box] mx0 my0 mx1 my1
            foreach rectangle $rectangles {
                lassign $rectangle rx0 ry0 rx1 ry1
                if {$rx0 <= $mx0 && $mx1 <= $rx1 && $ry0 <= $my0 && $my1 <= $ry1} {
                    lappend found $device
                    break
                }
            }
        }
        if {[llength $found] != 1} {
            return "dummies: FAIL $at has [llength $found] devices in Magic's extraction, not one"
        }
        set device [lindex $found 0]
        if {![dict get $device parsed] || [llength [dict get $device terminals]] < 2} {
            return "dummies: FAIL unparsed device line: [dict get $device line]"
        }
        lappend gates [dict create box $box body [dict get $device body] terminals [dict get $device terminals] \
            strip [lindex $piece_strip [lindex $group 0]]]
    }

    # strips in order of their lower left corners
    set judged {}
    set index 0
    foreach strip $strips {
        set held [lmap gate $gates {
            if {[dict get $gate strip] != $index} continue
            set gate
        }]
        if {[llength $held]} {lappend judged [list $strip $held]}
        incr index
    }
    set judged [lsort -integer -index {0 1} $judged]
    set judged [lsort -integer -index {0 0} $judged]
    foreach entry $judged {
        lassign $entry strip held
        set name "strip at [dummies_um [lrange $strip 0 1]] um"
        set failure [dummies_strip $name $held]
        if {$failure ne ""} {
            return "dummies: FAIL $failure"
        }
    }
    return "dummies: [llength $judged] strips of $cell end in dummies"
}

check_main dummies dummies_check $::env(DUMMIES_RESULT)
