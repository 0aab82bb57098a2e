# Painting procedures shared by the generators. Lengths are in um from the
# caller's origin and are snapped to the 5 nm grid before Magic sees them.

source [file join [file dirname [info script]] rules.tcl]

# Options of a drawing procedure: the defaults with the given pairs over
# them. Refuses an option without a value and one that has no default.
proc sca::options {caller defaults given} {
    if {[llength $given] % 2} {
        error "$caller: option '[lindex $given end]' has no value"
    }
    foreach {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$caller: unknown option '$key', known are [join [dict keys $defaults] {, }]"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc sca::um {value} {
    return "[format %.3f [sca::snap $value]]um"
}

# Magic's commands fail when called from inside a namespace, so they run at
# global level.
proc sca::magic {args} {
    uplevel #0 $args
}

# Magic's internal units, as from box values, in um on the grid
proc sca::microns {values} {
    set scale [sca::magic cif scale out]
    set result {}
    foreach value $values {
        lappend result [format %.3f [sca::snap [expr {$value * $scale}]]]
    }
    return $result
}

proc sca::box {x1 y1 x2 y2} {
    sca::magic box [sca::um $x1] [sca::um $y1] [sca::um $x2] [sca::um $y2]
}

proc sca::rect {layer x1 y1 x2 y2} {
    sca::box $x1 $y1 $x2 $y2
    sca::magic paint $layer
}

# Port label on metal1, where sign-off looks for every port
proc sca::port {name x1 y1 x2 y2} {
    sca::box $x1 $y1 $x2 $y2
    sca::magic label $name c metal1
    sca::magic port make
}

# Half length of the metal1 pad of a contact stack, stretched from the
# enclosure rule to the minimum area
proc sca::via_reach {} {
    variable rule
    set half [expr {$rule(mcon_size) / 2.0}]
    set side [expr {$half + $rule(met1_mcon_side)}]
    set end [expr {$half + $rule(met1_mcon_end)}]
    return [sca::snap [expr {max($end, $rule(met1_area) / (4.0 * $side)) + $rule(grid) / 2.0}]]
}

# Contact stack from local interconnect to metal1, centred at (x, y)
proc sca::via_li_m1 {x y {vertical 1}} {
    variable rule
    set half [expr {$rule(mcon_size) / 2.0}]
    sca::rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + $rule(met1_mcon_side)}]
    set end [sca::via_reach]
    if {$vertical} {
        set dx $side
        set dy $end
    } else {
        set dx $end
        set dy $side
    }
    sca::rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    return [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Contact stack from metal1 to metal2, centred at (x, y). Both metals reach
# via1_end beyond the via along y, or along x when vertical is 0.
proc sca::via_m1_m2 {x y {vertical 1}} {
    variable rule
    set half [expr {$rule(via1_size) / 2.0}]
    set end [expr {$half + $rule(via1_end)}]
    if {$vertical} {
        set dx $half
        set dy $end
    } else {
        set dx $end
        set dy $half
    }
    set pad [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
    sca::rect metal1 {*}$pad
    sca::rect metal2 {*}$pad
    sca::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    return $pad
}

# Contact stack from metal1 to metal3 at (x, y), its via1 as in
# sca::via_m1_m2 and its via2 step um further along y, or right on it;
# metal2 covers both. Returns the metal3 pad.
proc sca::via_m1_m3 {x y {vertical 1} {step 0}} {
    variable rule
    lassign [sca::via_m1_m2 $x $y $vertical] x0 y0 x1 y1
    set half [expr {$rule(via2_size) / 2.0}]
    set y2 [expr {$y + $step}]
    set dx [expr {max($half, ($x1 - $x0) / 2.0)}]
    set reach [expr {$half + $rule(via2_end)}]
    sca::rect metal2 [expr {$x - $dx}] [expr {min($y0, $y2 - $reach)}] [expr {$x + $dx}] [expr {max($y1, $y2 + $reach)}]
    sca::rect via2 [expr {$x - $half}] [expr {$y2 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    set reach [expr {max($half + $rule(met3_via2), $rule(met3_width) / 2.0)}]
    set pad [list [expr {$x - $reach}] [expr {$y2 - $reach}] [expr {$x + $reach}] [expr {$y2 + $reach}]]
    sca::rect metal3 {*}$pad
    return $pad
}

# Contact stack from metal3 to metal4 centred at (x, y), metal3 reaching
# met3_via3 beyond the via along y. Returns the metal4 pad.
proc sca::via_m3_m4 {x y} {
    variable rule
    set half [expr {$rule(via3_size) / 2.0}]
    set end [expr {$half + $rule(met3_via3)}]
    sca::rect metal3 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
    sca::rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set reach [expr {max($half + $rule(met4_via3), $rule(met4_width) / 2.0)}]
    set pad [list [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]]
    sca::rect metal4 {*}$pad
    return $pad
}

# Poly contact centred at (x, y) with its poly and local-interconnect pads.
# The pads are longer along y, where the rules ask for the larger enclosure.
proc sca::poly_contact {x y} {
    variable rule
    set half [expr {$rule(licon_size) / 2.0}]
    set px [expr {$half + $rule(licon_poly_side)}]
    set py [expr {$half + $rule(licon_poly_end)}]
    sca::rect poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    sca::rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set ly [expr {$half + $rule(li_licon_end)}]
    sca::rect locali [expr {$x - $half}] [expr {$y - $ly}] [expr {$x + $half}] [expr {$y + $ly}]
    return [list [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]]
}

# One diffusion strip along x from (x0, y0), width W, holding a row of
# sections. Each section is {length segments}: that many gates of the given
# length in series with no contact between them, so their inner nodes carry
# the least diffusion the poly spacing allows. A contact sits at both ends and
# between sections, so a device of F fingers is F equal sections. A region
# between two gates is stretched to at least the given length, with its
# contact centred, so that two strips can share straight gates. Returns a
# dict with the contact spans, each section's gate spans and the strip's
# extent; the caller wires gates and contacts.
proc sca::strip {type x0 y0 width sections {region 0}} {
    variable rule
    switch -- $type {
        n {set diff ndiff; set contact ndiffc}
        p {set diff pdiff; set contact pdiffc}
        default {error "strip type must be n or p, not '$type'"}
    }
    if {$width < $rule(nfet_width_min)} {
        error "strip width $width is below the $rule(nfet_width_min) um that the models allow"
    }

    set y1 [expr {$y0 + $width}]
    set licon $rule(licon_size)
    set end_length [expr {$rule(licon_diff_end) + $licon + $rule(licon_gate)}]
    set mid_length [expr {max(2 * $rule(licon_gate) + $licon, $region)}]
    set gap [expr {max($rule(poly_space), $region)}]
    set cy0 [sca::snap [expr {$y0 + ($width - $licon) / 2.0}]]
    set cy1 [expr {$cy0 + $licon}]

    set contacts {}
    set gates {}
    set x $x0
    set first 1
    foreach section $sections {
        lassign $section length segments
        if {$length < $rule(poly_width) || $segments < 1} {
            error "section '$section' needs a length of at least $rule(poly_width) um and one segment"
        }

        # contact before this section
        if {$first} {
            set cx0 [expr {$x + $rule(licon_diff_end)}]
            set x [expr {$x + $end_length}]
            set first 0
        } else {
            set cx0 [sca::snap [expr {$x + ($mid_length - $licon) / 2.0}]]
            set x [expr {$x + $mid_length}]
        }
        lappend contacts [list $cx0 [expr {$cx0 + $licon}]]

        # series gates
        set spans {}
        for {set k 0} {$k < $segments} {incr k} {
            if {$k > 0} {set x [expr {$x + $gap}]}
            lappend spans [list $x [expr {$x + $length}]]
            set x [expr {$x + $length}]
        }
        lappend gates $spans
    }

    # closing contact
    set cx0 [expr {$x + $rule(licon_gate)}]
    lappend contacts [list $cx0 [expr {$cx0 + $licon}]]
    set x1 [expr {$x + $end_length}]

    # paint diffusion, gates, contacts
    sca::rect $diff $x0 $y0 $x1 $y1
    if {$type eq "p"} {
        set well $rule(nwell_diff)
        sca::rect nwell [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]
    }
    foreach spans $gates {
        foreach span $spans {
            lassign $span gx0 gx1
            sca::rect poly $gx0 [expr {$y0 - $rule(poly_endcap)}] $gx1 [expr {$y1 + $rule(poly_endcap)}]
        }
    }
    set ly0 [expr {$cy0 - $rule(li_licon_end)}]
    set ly1 [expr {$cy1 + $rule(li_licon_end)}]
    foreach span $contacts {
        lassign $span cx0 cx1
        sca::rect $contact $cx0 $cy0 $cx1 $cy1
        sca::rect locali $cx0 $ly0 $cx1 $ly1
    }

    return [dict create contacts $contacts gates $gates \
        x0 $x0 x1 $x1 y0 $y0 y1 $y1 contact_y [list $cy0 $cy1] li_y [list $ly0 $ly1]]
}

# Length of the region between two gates of the given length at which each
# gate can carry a poly contact in one row, the pads a poly space apart
# Rows of equal n strips from y = 0 up, with room for one local-interconnect
# bar below the first row and between every two rows. Returns the strips and
# the bars' low and high y, bar j below row j and the last above the top row.
proc sca::strip_rows {rows width sections} {
    variable rule
    set strips {}
    set bars {}
    set y0 0
    for {set row 0} {$row < $rows} {incr row} {
        set strip [sca::strip n 0 $y0 $width $sections]
        lappend strips $strip
        lassign [dict get $strip li_y] li_low li_high
        if {$row == 0} {
            lappend bars [list [expr {$li_low - $rule(li_space) - $rule(li_width)}] [expr {$li_low - $rule(li_space)}]]
        }
        set bar_low [expr {$li_high + $rule(li_space)}]
        set bar_high [expr {$bar_low + $rule(li_width)}]
        lappend bars [list $bar_low $bar_high]
        set y0 [expr {max($bar_high + $rule(li_space) - ($li_low - $y0), [dict get $strip y1] + $rule(diff_space))}]
    }
    return [list $strips $bars]
}

proc sca::contact_row_region {length} {
    variable rule
    set pad [expr {$rule(licon_size) + 2 * $rule(licon_poly_side)}]
    return [sca::snap [expr {$pad + $rule(poly_space) - $length}]]
}

# Drawn junction of each diffusion region of a strip, as Magic extracts it:
# area and perimeter, the perimeter counting gate edges. Returns a list of
# {area perimeter}, from the left end to the right.
proc sca::strip_junctions {width sections {region 0}} {
    variable rule
    set licon $rule(licon_size)
    set end_length [expr {$rule(licon_diff_end) + $licon + $rule(licon_gate)}]
    set mid_length [expr {max(2 * $rule(licon_gate) + $licon, $region)}]
    set gap [expr {max($rule(poly_space), $region)}]
    set lengths [list $end_length]
    set count [llength $sections]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sections $i] length segments
        for {set k 1} {$k < $segments} {incr k} {
            lappend lengths $gap
        }
        if {$i < $count - 1} {
            lappend lengths $mid_length
        }
    }
    lappend lengths $end_length

    # an end region has one gate edge and one outer edge, the others two gate edges
    set result {}
    foreach length $lengths {
        set area [expr {$width * $length}]
        set perimeter [expr {2 * $length + 2 * $width}]
        lappend result [list [format %.4f $area] [format %.4f $perimeter]]
    }
    return $result
}

# Substrate tap strip with its lower left corner at (x0, y0), along x or y,
# with contacts at the licon pitch and local interconnect over its length.
proc sca::ptap {x0 y0 length {direction x}} {
    return [sca::tap p $x0 $y0 $length $direction]
}

# Tap strip of either type. An n tap needs an n-well around it, which the
# caller paints together with the devices that share it.
proc sca::tap {type x0 y0 length {direction x}} {
    variable rule
    switch -- $type {
        p {set diff psubdiff; set contact psubdiffcont}
        n {set diff nsubdiff; set contact nsubdiffcont}
        default {error "tap type must be n or p, not '$type'"}
    }
    set licon $rule(licon_size)
    set breadth [expr {$licon + 2 * $rule(licon_diff_end)}]
    set pitch [expr {2 * $licon}]
    set count [expr {int(floor(($length - 2 * $rule(licon_tap_end) + $rule(licon_space)) / $pitch))}]
    if {$count < 1} {error "tap of $length um holds no contact"}
    set start [sca::snap [expr {($length - ($count * $pitch - $rule(licon_space))) / 2.0}]]
    if {$direction eq "x"} {
        set x1 [expr {$x0 + $length}]
        set y1 [expr {$y0 + $breadth}]
    } else {
        set x1 [expr {$x0 + $breadth}]
        set y1 [expr {$y0 + $length}]
    }
    sca::rect $diff $x0 $y0 $x1 $y1
    for {set i 0} {$i < $count} {incr i} {
        set along [expr {$start + $i * $pitch}]
        set across $rule(licon_diff_end)
        if {$direction eq "x"} {
            sca::rect $contact [expr {$x0 + $along}] [expr {$y0 + $across}] \
                [expr {$x0 + $along + $licon}] [expr {$y0 + $across + $licon}]
        } else {
            sca::rect $contact [expr {$x0 + $across}] [expr {$y0 + $along}] \
                [expr {$x0 + $across + $licon}] [expr {$y0 + $along + $licon}]
        }
    }
    sca::rect locali $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}
