# Substrate and well taps: guard rings and tap rows. Source after device.tcl.

# Closed tap ring around the inner box (x0, y0)-(x1, y1), type p or n, with
# a metal1 pad on its lower side for the port. Returns a dict of the outer
# box (the well's for an n ring) and the pad.
proc sca::ring {x0 y0 x1 y1 type} {
    variable rule
    if {$x1 <= $x0 || $y1 <= $y0} {error "ring box $x0 $y0 $x1 $y1 is empty"}
    set breadth [expr {$rule(licon_size) + 2 * $rule(licon_diff_end)}]

    # An n ring keeps its nwell clear of n-diffusion in the box, and widens
    # the well outward to the minimum well width. An nwell in the box must
    # keep the well spacing from the ring's well; the ring does not see it.
    switch -- $type {
        p {
            set gap $rule(diff_space)
            set well_out 0
        }
        n {
            set gap [expr {max($rule(diff_space), $rule(nwell_ndiff) + $rule(nwell_diff))}]
            set well_out [expr {max($rule(nwell_diff),
                                    $rule(nwell_width) - $rule(nwell_diff) - $breadth)}]
            set hole [expr {min($x1 - $x0, $y1 - $y0) + 2 * $rule(nwell_ndiff)}]
            if {$hole < $rule(nwell_space) - 1e-9} {
                error "ring box $x0 $y0 $x1 $y1 leaves a well hole of [format %.3f $hole] um, under the $rule(nwell_space) um well spacing"
            }
        }
        default {error "ring type must be p or n, not '$type'"}
    }

    # tap sides
    set tx0 [sca::snap [expr {$x0 - $gap - $breadth}]]
    set ty0 [sca::snap [expr {$y0 - $gap - $breadth}]]
    set tx1 [sca::snap [expr {$x1 + $gap + $breadth}]]
    set ty1 [sca::snap [expr {$y1 + $gap + $breadth}]]
    set width [expr {$tx1 - $tx0}]
    set side [expr {$ty1 - $ty0 - 2 * $breadth}]

    # The end enclosure of the upright sides' contacts also keeps them a
    # contact space from the lower and upper sides' contacts.
    sca::tap $type $tx0 $ty0 $width x
    sca::tap $type $tx0 [expr {$ty1 - $breadth}] $width x
    sca::tap $type $tx0 [expr {$ty0 + $breadth}] $side y
    sca::tap $type [expr {$tx1 - $breadth}] [expr {$ty0 + $breadth}] $side y

    # well of an n ring
    set outer [list $tx0 $ty0 $tx1 $ty1]
    if {$type eq "n"} {
        set inner $rule(nwell_diff)
        set wx0 [expr {$tx0 - $well_out}]
        set wy0 [expr {$ty0 - $well_out}]
        set wx1 [expr {$tx1 + $well_out}]
        set wy1 [expr {$ty1 + $well_out}]
        set ix0 [expr {$tx0 + $breadth + $inner}]
        set iy0 [expr {$ty0 + $breadth + $inner}]
        set ix1 [expr {$tx1 - $breadth - $inner}]
        set iy1 [expr {$ty1 - $breadth - $inner}]
        sca::rect nwell $wx0 $wy0 $wx1 $iy0
        sca::rect nwell $wx0 $iy1 $wx1 $wy1
        sca::rect nwell $wx0 $iy0 $ix0 $iy1
        sca::rect nwell $ix1 $iy0 $wx1 $iy1
        set outer [list $wx0 $wy0 $wx1 $wy1]
    }

    # port pad on the lower side
    set pad [sca::via_li_m1 [sca::snap [expr {($tx0 + $tx1) / 2.0}]] [expr {$ty0 + $breadth / 2.0}] 0]
    return [dict create outer $outer pad $pad]
}

# Straight p-tap row along x from (x0, y0), with a metal1 rail over it
# joined through mcon at their pitch. Returns the row's box, which is also
# the rail's.
proc sca::taprow {x0 y0 length} {
    variable rule
    set box [sca::tap p $x0 $y0 $length x]
    lassign $box bx0 by0 bx1 by1

    # mcon along the rail, clear of the rail's ends by the end enclosure
    set size $rule(mcon_size)
    set pitch [expr {$size + $rule(mcon_space)}]
    set count [expr {int(floor(($length - 2 * $rule(met1_mcon_end) + $rule(mcon_space)) / $pitch + 1e-9))}]
    if {$count < 1} {error "tap row of $length um holds no mcon"}
    set start [sca::snap [expr {($length - ($count * $pitch - $rule(mcon_space))) / 2.0}]]
    set cy0 [sca::snap [expr {($by0 + $by1 - $size) / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set cx0 [expr {$x0 + $start + $i * $pitch}]
        sca::rect viali $cx0 $cy0 [expr {$cx0 + $size}] [expr {$cy0 + $size}]
    }
    sca::rect metal1 $bx0 $by0 $bx1 $by1
    return $box
}
