# Banks: units of one type on one diffusion strip, each unit two fingers
# around its own drain, neighbouring units sharing their source, with a
# dummy at both strip ends. The sources, the dummies and the tap columns at
# both strip ends are one net, the body.
#
#   bus side    a local-interconnect rail that joins every source region to
#               both tap columns, and each drain's metal1 stripe across it
#   gate side   every unit's poly contact over its drain, on the gate line;
#               beyond it the body line, which the dummies' gates and the
#               tap columns join
#
# Both lines are a via1 high, so that a block can reach them from metal2.
# Source after nothing; it sources pair.tcl.

source [file join [file dirname [info script]] pair.tcl]

# The layout of a bank before any painting, in um from the strip's lower
# left corner along x and from its edges along y:
#   strip_length  regions   sections of sca::strip and the role of each
#                 region (body, or the index of a drain)
#   halfspan      from the strip's middle to the inner tap edges
#   line          height of the gate and body lines, and line_pitch
#   gate_offset   from the strip's gate-side edge to the gate line's middle
#   bus_depth     from the strip's bus-side edge to the rail's outer edge
proc sca::bank_plan {type width length units} {
    variable rule
    if {$type ni {n p}} {error "bank type must be n or p, not '$type'"}
    if {![string is integer -strict $units] || $units < 1} {
        error "a bank needs at least one unit, not '$units'"
    }
    set column [sca::region_plan $type $width]
    set sections [lrepeat [expr {2 * $units + 2}] [list $length 1]]
    set strip_length [expr {[llength $sections] * $length}]
    foreach region [sca::strip_junctions $width $sections] {
        set strip_length [expr {$strip_length + [lindex $region 0] / $width}]
    }
    set regions {body body}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend regions $unit body
    }
    lappend regions body

    set line $rule(via1_size)
    set line_pitch [expr {$line + $rule(met1_space)}]
    set gate_offset [sca::snap_up [expr {max([dict get $column gate_offset],
        [dict get $column stripe_half] - $width / 2.0 + $rule(met1_space) + $line / 2.0)}]]
    set li_edge [expr {[dict get $column li_half] - $width / 2.0}]
    return [dict merge $column [dict create type $type width $width length $length units $units \
        sections $sections regions $regions strip_length [sca::snap $strip_length] \
        halfspan [sca::snap_up [expr {$strip_length / 2.0 + $rule(diff_space)}]] \
        line $line line_pitch $line_pitch gate_offset $gate_offset \
        bus_depth [expr {$li_edge + $rule(li_space) + $rule(li_width)}]]]
}

# Draw a bank in the edit cell.
#   type          n or p; a p bank lies in its own n-well
#   width length  of every finger, in um
#   drains        one name a unit, left to right, for the junctions
# Options: -x, the strip's middle; -y, the strip's lower edge; -bus, up or
# down, the side of the rail and the drain stripes; -reach, how far the drain
# stripes run past the rail; -body, the body's name for the junctions.
# Returns a dict of boxes {x0 y0 x1 y1} in um:
#   drains        each drain's stripe, in the order of the drains
#   gate body     the gate line and the body line
#   taps rail     the two tap columns and the rail
#   strip extent  the diffusion strip, and everything painted
#   junctions     net: {area perimeter} of its drawn diffusion, as Magic
#                 extracts it
#   fingers       active and dummy: how many gates of each
#   reach         the farthest diffusion from a tap contact, in um
proc sca::bank {type width length drains args} {
    variable rule
    set options [sca::options sca::bank {-x 0 -y 0 -bus up -reach 0 -body body} $args]
    if {[dict get $options -bus] ni {up down}} {
        error "sca::bank: -bus takes up or down, not '[dict get $options -bus]'"
    }
    set plan [sca::bank_plan $type $width $length [llength $drains]]
    set dir [expr {[dict get $options -bus] eq "up" ? 1 : -1}]
    set body [dict get $options -body]

    set tap [dict get [sca::pair_sizes] tap]
    set column [dict get [sca::pair_sizes] column]
    set licon $rule(licon_size)
    set half_licon [expr {$licon / 2.0}]
    set half_mcon [expr {$rule(mcon_size) / 2.0}]
    set line [dict get $plan line]
    set diffc [expr {$type eq "p" ? "pdiffc" : "ndiffc"}]
    set tap_type [expr {$type eq "p" ? "n" : "p"}]

    # strip and its edges
    set x [sca::snap [dict get $options -x]]
    set y0 [sca::snap [dict get $options -y]]
    set y1 [expr {$y0 + $width}]
    set strip [sca::strip $type [sca::snap [expr {$x - [dict get $plan strip_length] / 2.0}]] $y0 $width [dict get $plan sections]]
    lassign [dict get $strip contact_y] cy0 cy1
    set cy [expr {($cy0 + $cy1) / 2.0}]
    if {abs($cy - ($y0 + $width / 2.0)) > 1e-6} {
        error "sca::bank: the strip's contact is off its middle"
    }
    set bus_edge [expr {$dir > 0 ? $y1 : $y0}]
    set gate_edge [expr {$dir > 0 ? $y0 : $y1}]
    set half [dict get $plan halfspan]
    set tap_left [expr {$x - $half - $tap}]
    set tap_right [expr {$x + $half}]
    set outer_left $tap_left
    set outer_right [expr {$tap_right + $tap}]

    # rail beyond the regions' local interconnect
    set rail_far [expr {$bus_edge + $dir * [dict get $plan bus_depth]}]
    set rail_near [expr {$rail_far - $dir * $rule(li_width)}]
    set rail [list $outer_left [expr {min($rail_near, $rail_far)}] $outer_right [expr {max($rail_near, $rail_far)}]]
    sca::rect locali {*}$rail

    # regions: contact column and local interconnect; sources up to the
    # rail, drains with mcon under their stripe
    set count [dict get $plan count]
    set li_half [dict get $plan li_half]
    set mcons [dict get $plan mcons]
    set mcon_pitch [expr {$rule(mcon_size) + $rule(mcon_space)}]
    set stripe_near [expr {$cy - $dir * [dict get $plan stripe_half]}]
    set stripe_far [expr {$rail_far + $dir * max([dict get $options -reach], $rule(met1_space))}]
    set stripes {}
    foreach span [dict get $strip contacts] role [dict get $plan regions] {
        lassign $span cx0 cx1
        for {set k [expr {-($count - 1) / 2}]} {$k <= ($count - 1) / 2} {incr k} {
            set yc [expr {$cy + $k * ($licon + $rule(licon_space))}]
            sca::rect $diffc $cx0 [expr {$yc - $half_licon}] $cx1 [expr {$yc + $half_licon}]
        }
        sca::rect locali $cx0 [expr {$cy - $li_half}] $cx1 [expr {$cy + $li_half}]
        if {$role eq "body"} {
            sca::rect locali $cx0 [expr {min($cy, $rail_far)}] $cx1 [expr {max($cy, $rail_far)}]
            continue
        }
        for {set k 0} {$k < $mcons} {incr k} {
            set yc [expr {$cy + ($k - ($mcons - 1) / 2.0) * $mcon_pitch}]
            sca::rect viali $cx0 [expr {$yc - $half_mcon}] $cx1 [expr {$yc + $half_mcon}]
        }
        set sx [expr {$cx0 - ($column - $licon) / 2.0}]
        set box [list $sx [expr {min($stripe_near, $stripe_far)}] [expr {$sx + $column}] [expr {max($stripe_near, $stripe_far)}]]
        sca::rect metal1 {*}$box
        lappend stripes $box
    }

    # gate side: poly contacts on the gate line, dummies' on the body line
    set contact_y [expr {$gate_edge - $dir * [dict get $plan gate_offset]}]
    set body_y [expr {$contact_y - $dir * [dict get $plan line_pitch]}]
    set poly_half [expr {$half_licon + $rule(licon_poly_end)}]
    set gates [dict get $strip gates]
    set last [expr {[llength $gates] - 1}]
    for {set gate 0} {$gate <= $last} {incr gate} {
        lassign [lindex $gates $gate 0] gx0 gx1
        sca::rect poly $gx0 [expr {min($gate_edge, $contact_y)}] $gx1 [expr {max($gate_edge, $contact_y)}]
        if {$gate == 0 || $gate == $last} {
            set gx [expr {($gx0 + $gx1) / 2.0}]
            sca::poly_contact $gx $contact_y
            sca::rect locali [expr {$gx - $half_mcon}] [expr {min($contact_y, $body_y) - $half_mcon}] \
                [expr {$gx + $half_mcon}] [expr {max($contact_y, $body_y) + $half_mcon}]
            sca::rect viali [expr {$gx - $half_mcon}] [expr {$body_y - $half_mcon}] \
                [expr {$gx + $half_mcon}] [expr {$body_y + $half_mcon}]
        }
    }
    set contacts [dict get $strip contacts]
    for {set unit 0} {$unit < [llength $drains]} {incr unit} {
        set first [expr {2 * $unit + 1}]
        set gx0 [lindex $gates $first 0 0]
        set gx1 [lindex $gates [expr {$first + 1}] 0 1]
        lassign [lindex $contacts [expr {2 * $unit + 2}]] cx0 cx1
        set ux [expr {($cx0 + $cx1) / 2.0}]
        sca::rect poly $gx0 [expr {$contact_y - $poly_half}] $gx1 [expr {$contact_y + $poly_half}]
        sca::poly_contact $ux $contact_y
        sca::rect viali $cx0 [expr {$contact_y - $half_mcon}] $cx1 [expr {$contact_y + $half_mcon}]
    }
    set gate_line [list [expr {$tap_left + $tap}] [expr {$contact_y - $line / 2.0}] $tap_right [expr {$contact_y + $line / 2.0}]]
    set body_line [list $outer_left [expr {$body_y - $line / 2.0}] $outer_right [expr {$body_y + $line / 2.0}]]
    sca::rect metal1 {*}$gate_line
    sca::rect metal1 {*}$body_line

    # tap columns from the body line's mcon to the rail
    set tap_low [expr {min($body_y - $half_mcon, $rail_far)}]
    set tap_high [expr {max($body_y + $half_mcon, $rail_far)}]
    set taps {}
    foreach tx [list $tap_left $tap_right] {
        lappend taps [sca::tap $tap_type $tx $tap_low [expr {$tap_high - $tap_low}] y]
        set cx [expr {$tx + $tap / 2.0}]
        sca::rect viali [expr {$cx - $half_mcon}] [expr {$body_y - $half_mcon}] [expr {$cx + $half_mcon}] [expr {$body_y + $half_mcon}]
    }
    set low [tcl::mathfunc::min $tap_low [lindex $body_line 1] {*}[lmap box $stripes {lindex $box 1}]]
    set high [tcl::mathfunc::max $tap_high [lindex $body_line 3] {*}[lmap box $stripes {lindex $box 3}]]
    if {$type eq "p"} {
        set well $rule(nwell_diff)
        sca::rect nwell [expr {$outer_left - $well}] [expr {$tap_low - $well}] \
            [expr {$outer_right + $well}] [expr {$tap_high + $well}]
        set outer_left [expr {$outer_left - $well}]
        set outer_right [expr {$outer_right + $well}]
        set low [expr {min($low, $tap_low - $well)}]
        set high [expr {max($high, $tap_high + $well)}]
    }

    # drawn junctions, region by region
    set junctions [dict create $body {0 0}]
    foreach name $drains {dict set junctions $name {0 0}}
    foreach region [sca::strip_junctions $width [dict get $plan sections]] role [dict get $plan regions] {
        lassign $region area perimeter
        set net [expr {$role eq "body" ? $body : [lindex $drains $role]}]
        lassign [dict get $junctions $net] total_area total_perimeter
        dict set junctions $net [list [expr {$total_area + $area}] [expr {$total_perimeter + $perimeter}]]
    }

    # LU.2 and LU.3: the strip's middle is the farthest from the tap contacts
    set reach [expr {$half + $tap / 2.0}]
    if {$reach > $rule(tap_reach)} {
        error "sca::bank: diffusion reaches [format %.2f $reach] um from the taps, over the $rule(tap_reach) um of LU.2 and LU.3"
    }

    return [dict create drains $stripes gate $gate_line body $body_line taps $taps rail $rail \
        strip [list [dict get $strip x0] $y0 [dict get $strip x1] $y1] \
        extent [list $outer_left $low $outer_right $high] junctions $junctions \
        fingers [dict create active [expr {2 * [llength $drains]}] dummy 2] reach $reach plan $plan]
}

