# Matched pairs: two devices A and B of one type, drawn finger by finger on
# diffusion strips in a common-centroid pattern, with dummies at the strip
# ends and the pair's own body tap.
#
# A pattern is a list of rows, each a string of the letters A and B. A letter
# is a unit of two fingers around their own drain region, source | gate |
# drain | gate | source, and neighbouring units share a source region. With
# split sources an A unit and a B unit are parted by an isolation gate at the
# same pitch, tied off to the body. Every strip begins and ends with a dummy
# gate at the same pitch, tied off to the body, whose outer region joins the
# neighbouring source, so that its drain and source are one net.
#
# Rows stack upward from the pair's lower edge and face each other by turns:
# a row's buses lie on one side of its strip and its gate lines on the other.
# Each row has a near device, A or B by turns, so that A and B see the same
# neighbours over a pair of rows.
#
#   bus side    four metal2 buses from the strip outward: the near device's
#               source, its drain, the far device's drain and its source (s
#               twice in common mode). Every region carries a column of
#               contacts under a metal1 stripe, and every stripe reaches the
#               outermost bus, with its via1 on its own buses, so each
#               region sees the same wiring.
#   gate side   a poly contact for each unit over its drain, and for each
#               dummy and isolation gate over the gate. Three metal1 lines:
#               the near device's gate over the contacts, the body, the far
#               device's gate. Every unit's local interconnect reaches the
#               farthest line and has its mcon on its own line.
#
# A tap column beside each strip end carries the body; the body lines and any
# bus on the body net end on it. Joining columns of metal1 stand outside the
# taps: A's gate innermost on the left and B's on the right, where the gate
# lines end, then the other bus nets (da left, db right, s on both sides, sa
# left, sb right), each net in one column however many pieces it has, and
# each column as long as the one in its place on the other side.
# Source after nothing; it sources device.tcl and tap.tcl.

source [file join [file dirname [info script]] device.tcl]
source [file join [file dirname [info script]] tap.tcl]

# Routing sizes of the pair, from the rules
proc sca::pair_sizes {} {
    variable rule
    set line [expr {$rule(mcon_size) + 2 * $rule(met1_mcon_side)}]
    return [dict create \
        line $line \
        line_pitch [expr {$line + $rule(met1_space)}] \
        bus $rule(via1_size) \
        bus_pitch [expr {$rule(via1_size) + $rule(met2_space)}] \
        column $rule(via1_size) \
        column_pitch [expr {$rule(via1_size) + $rule(met1_space)}] \
        tap [expr {$rule(licon_size) + 2 * $rule(licon_diff_end)}]]
}

# Contact column of a region and the gate side's first row, shared by the
# pairs and the banks. Returns a dict:
#   count         contacts in the column: the most, an odd count so that
#                 sca::strip's centred contact is one of them, kept the end
#                 enclosure from both strip edges
#   contact_half  li_half   half lengths of the contacts and their local interconnect
#   mcons         mcon at their pitch over the local interconnect
#   stripe_half   half length of the metal1 over the mcon
#   gate_offset   from the strip's edge to the poly contacts' row, clear of
#                 the diffusion, of the regions' local interconnect and,
#                 for a line there, of the stripes
proc sca::region_plan {type width} {
    variable rule
    set licon $rule(licon_size)
    set count [expr {int(floor(($width - 2 * $rule(licon_diff_end) + $rule(licon_space)) / ($licon + $rule(licon_space)) + 1e-9))}]
    if {$count % 2 == 0} {incr count -1}
    if {$count < 1} {error "finger width $width holds no contact"}
    set contact_half [expr {($count * $licon + ($count - 1) * $rule(licon_space)) / 2.0}]
    set li_half [expr {$contact_half + $rule(li_licon_end)}]
    set mcon_pitch [expr {$rule(mcon_size) + $rule(mcon_space)}]
    set mcons [expr {int(floor((2 * $li_half + $rule(mcon_space)) / $mcon_pitch + 1e-9))}]
    set mcon_half [expr {($mcons * $rule(mcon_size) + ($mcons - 1) * $rule(mcon_space)) / 2.0}]
    set stripe_half [expr {$mcon_half + $rule(met1_mcon_end)}]

    set line [dict get [sca::pair_sizes] line]
    set half_licon [expr {$licon / 2.0}]
    set pad_half [expr {$half_licon + $rule(li_licon_end)}]
    set polycon [expr {$type eq "p" ? $rule(polycon_pdiff) : $rule(polycon_diff)}]
    set gate_offset [sca::snap_up [expr {max($polycon + $half_licon,
        $li_half - $width / 2.0 + $rule(li_space) + $pad_half,
        $stripe_half - $width / 2.0 + $rule(met1_space) + $line / 2.0,
        $rule(poly_diff) + $pad_half)}]]
    return [dict create count $count contact_half $contact_half li_half $li_half \
        mcons $mcons stripe_half $stripe_half gate_offset $gate_offset]
}

# The layout of a pair before any painting: its rows, gates and regions, the
# contact columns and the heights of the bands. Refuses an empty pattern, a
# letter other than A and B, and a pattern that is not common-centroid.
#   rows          one dict a row: gates (dummy, A, B or iso), regions (the
#                 role of each region: s, sa, sb, da or db), units (letter,
#                 first gate, drain region) and length
#   length        the longest strip
#   halfspan      the least distance from the centre to the inner tap edges
#   keys          the buses from the strip outward where A is near
#   nets          the roles of the sources and drains
#   band          the height of one row's band: bus side, strip, gate side
#   height        the pair's height
proc sca::pair_plan {type width length pattern mode} {
    variable rule
    if {$type ni {n p}} {error "pair type must be n or p, not '$type'"}
    if {$mode ni {common split}} {error "pair source mode must be common or split, not '$mode'"}
    foreach {name value} [list width $width length $length] {
        if {![string is double -strict $value] || $value <= 0
            || abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
            error "pair finger $name must be a multiple of 0.01 um, not '$value'"
        }
    }
    if {$length < $rule(poly_width)} {
        error "pair finger length $length is below the $rule(poly_width) um poly width"
    }
    if {[llength $pattern] == 0} {error "pair pattern is empty"}

    set rows {}
    set sums [dict create A {0 0 0} B {0 0 0}]
    set index 0
    foreach row $pattern {
        if {$row eq ""} {error "pair pattern row $index is empty"}
        if {![regexp {^[AB]+$} $row]} {
            error "pair pattern row '$row' holds a letter other than A and B"
        }
        set letters [split $row ""]
        set first_source [sca::pair_role source [lindex $letters 0] $mode]
        set gates {dummy}
        set regions [list $first_source $first_source]
        set units {}
        set previous ""
        foreach letter $letters {
            if {$mode eq "split" && $previous ne "" && $letter ne $previous} {
                lappend gates iso
                lappend regions [sca::pair_role source $letter $mode]
            }
            lappend units [list $letter [llength $gates] [llength $regions]]
            lappend gates $letter $letter
            lappend regions [sca::pair_role drain $letter $mode] [sca::pair_role source $letter $mode]
            set previous $letter
        }
        lappend gates dummy
        lappend regions [lindex $regions end]

        # strip length from the regions that sca::strip draws
        set sections [lrepeat [llength $gates] [list $length 1]]
        set strip_length [expr {[llength $gates] * $length}]
        foreach region [sca::strip_junctions $width $sections] {
            set strip_length [expr {$strip_length + [lindex $region 0] / $width}]
        }

        # centroid: drain regions at even pitch about the strip's middle, in
        # half regions
        foreach unit $units {
            lassign $unit letter gate drain
            lassign [dict get $sums $letter] count x y
            dict set sums $letter [list [expr {$count + 1}] \
                [expr {$x + 2 * $drain - ([llength $regions] - 1)}] [expr {$y + $index}]]
        }
        lappend rows [dict create gates $gates regions $regions units $units \
            sections $sections length [sca::snap $strip_length]]
        incr index
    }
    lassign [dict get $sums A] count_a x_a y_a
    lassign [dict get $sums B] count_b x_b y_b
    if {$count_a == 0 || $count_b == 0} {
        error "pair pattern {$pattern} needs units of both A and B"
    }
    if {$x_a * $count_b != $x_b * $count_a || $y_a * $count_b != $y_b * $count_a} {
        set centroid_a [format "%.3g, %.3g" [expr {$x_a / 2.0 / $count_a}] [expr {double($y_a) / $count_a}]]
        set centroid_b [format "%.3g, %.3g" [expr {$x_b / 2.0 / $count_b}] [expr {double($y_b) / $count_b}]]
        error "pair pattern {$pattern} is not common-centroid: A's units centre at ($centroid_a), B's at ($centroid_b), in regions from the middle and rows"
    }

    set column [sca::region_plan $type $width]
    dict with column {}
    set sizes [sca::pair_sizes]
    set line [dict get $sizes line]
    set line_pitch [dict get $sizes line_pitch]
    set gate_side [expr {$gate_offset + 2 * $line_pitch + $line / 2.0 + $rule(met1_space) / 2.0}]

    # bus side: buses from the strip outward, the stripes just past the last
    set keys [expr {$mode eq "common" ? {s da db s} : {sa da db sb}}]
    set bus_gap $rule(met2_space)
    set bus_pitch [dict get $sizes bus_pitch]
    set stripe_end [expr {$bus_gap + ([llength $keys] - 1) * $bus_pitch + [dict get $sizes bus] + $rule(via1_end)}]
    set bus_side [expr {$stripe_end + $rule(met1_space) / 2.0}]

    set longest 0
    foreach row $rows {set longest [expr {max($longest, [dict get $row length])}]}
    set band [sca::snap [expr {$bus_side + $width + $gate_side}]]
    return [dict create type $type width $width length $length mode $mode rows $rows \
        strip_length $longest halfspan [sca::snap_up [expr {$longest / 2.0 + $rule(diff_space)}]] \
        contacts $count contact_half $contact_half li_half $li_half mcons $mcons \
        stripe_half $stripe_half gate_offset $gate_offset gate_side $gate_side \
        keys $keys nets [lsort -unique $keys] bus_gap $bus_gap stripe_end $stripe_end bus_side $bus_side \
        band $band height [sca::snap [expr {[llength $rows] * $band}]]]
}

# Role of a unit's source or drain region
proc sca::pair_role {which letter mode} {
    set device [string tolower $letter]
    if {$which eq "drain"} {return d$device}
    return [expr {$mode eq "common" ? "s" : "s$device"}]
}

# Draw a pair in the edit cell.
#   type          n or p; a p pair lies in its own n-well
#   width length  of every finger, in um
#   pattern       rows of A and B units, common-centroid
#   mode          common (sources on s) or split (A's on sa, B's on sb)
#   nets          dict of the nets of da db ga gb body and s, or sa and sb.
#                 Keys on one net are joined, so a gate on the other device's
#                 drain is cross-coupled.
# Options: -x, the strips' middle; -y, the lower edge; -first, up or down,
# the side of the first row's gate lines; -near, A or B, the first row's near
# device; -halfspan, the least distance from -x to the inner tap edges, so
# that two pairs share their columns.
# Returns a dict:
#   columns       net: joining columns, {x0 y0 x1 y1} each, in um
#   lines         net: gate and body lines
#   extent        the pair's box
#   junctions     net: {area perimeter} of its drawn diffusion, as Magic
#                 extracts it
#   fingers       A, B, dummy and iso: how many gates of each
#   reach         the farthest diffusion from a tap contact, in um
proc sca::pair {type width length pattern mode nets args} {
    variable rule
    set options [sca::options sca::pair {-x 0 -y 0 -first up -near A -halfspan 0} $args]
    if {[dict get $options -first] ni {up down}} {
        error "sca::pair: -first takes up or down, not '[dict get $options -first]'"
    }
    if {[dict get $options -near] ni {A B}} {
        error "sca::pair: -near takes A or B, not '[dict get $options -near]'"
    }
    set plan [sca::pair_plan $type $width $length $pattern $mode]
    set keys [dict get $plan nets]
    foreach key [concat $keys ga gb body] {
        if {![dict exists $nets $key]} {error "sca::pair: no net given for $key"}
    }
    dict for {key net} $nets {
        if {$key ni [concat $keys ga gb body]} {error "sca::pair: $key is no net of a $mode pair"}
    }
    set body [dict get $nets body]
    foreach {one other} {da db ga gb} {
        if {[dict get $nets $one] eq [dict get $nets $other]} {
            error "sca::pair: $one and $other are both on [dict get $nets $one]"
        }
    }
    foreach key {ga gb da db} {
        if {[dict get $nets $key] eq $body} {error "sca::pair: $key is on the body net $body"}
    }

    set sizes [sca::pair_sizes]
    set tap [dict get $sizes tap]
    set line [dict get $sizes line]
    set line_pitch [dict get $sizes line_pitch]
    set bus_pitch [dict get $sizes bus_pitch]
    set column [dict get $sizes column]
    set column_pitch [dict get $sizes column_pitch]
    set licon $rule(licon_size)
    set half_licon [expr {$licon / 2.0}]
    set half_mcon [expr {$rule(mcon_size) / 2.0}]
    set via_half [expr {$rule(via1_size) / 2.0}]
    set diffc [expr {$type eq "p" ? "pdiffc" : "ndiffc"}]
    set tap_type [expr {$type eq "p" ? "n" : "p"}]

    # x: the taps, then the columns outward from them
    set x [sca::snap [dict get $options -x]]
    set half [sca::snap_up [expr {max([dict get $plan halfspan], [dict get $options -halfspan])}]]
    set tap_left [expr {$x - $half - $tap}]
    set tap_right [expr {$x + $half}]
    set left [list [dict get $nets ga]]
    set right [list [dict get $nets gb]]
    foreach {key sides} {da left db right s both sa left sb right} {
        if {![dict exists $nets $key]} continue
        set net [dict get $nets $key]
        if {$net eq $body} continue
        if {$net in $left || $net in $right} continue
        if {$sides in {left both}} {lappend left $net}
        if {$sides in {right both}} {lappend right $net}
    }
    set columns {}
    set index 0
    foreach net $left {
        set x1 [expr {$tap_left - $rule(met1_space) - $index * $column_pitch}]
        lappend columns [list $net [expr {$x1 - $column}] $x1]
        incr index
    }
    set index 0
    foreach net $right {
        set x0 [expr {$tap_right + $tap + $rule(met1_space) + $index * $column_pitch}]
        lappend columns [list $net $x0 [expr {$x0 + $column}]]
        incr index
    }
    set outer_left [expr {[lindex $columns [expr {[llength $left] - 1}] 1] - $rule(via1_end)}]
    set outer_right [expr {[lindex $columns end 2] + $rule(via1_end)}]
    set ga_x0 [lindex $columns 0 1]
    set gb_x1 [lindex $columns [llength $left] 2]

    # pieces that the columns and taps join: net -> {y half} of each
    set pieces [dict create]
    set tap_marks {}
    set lines [dict create]
    set junctions [dict create]
    set fingers [dict create A 0 B 0 dummy 0 iso 0]

    set width_half [expr {$width / 2.0}]
    set band [dict get $plan band]
    set index 0
    foreach row [dict get $plan rows] {
        if {([dict get $options -first] eq "up") == ($index % 2 == 0)} {
            set dir 1
        } else {
            set dir -1
        }
        set near [dict get $options -near]
        if {$index % 2} {set near [expr {$near eq "A" ? "B" : "A"}]}
        set far [expr {$near eq "A" ? "B" : "A"}]
        set order [dict get $plan keys]
        if {$near eq "B"} {set order [lreverse $order]}
        set band_low [expr {[dict get $options -y] + $index * $band}]
        set y0 [sca::snap [expr {$band_low + ($dir > 0 ? [dict get $plan bus_side] : [dict get $plan gate_side])}]]
        set gate_edge [expr {$dir > 0 ? $y0 + $width : $y0}]
        set bus_edge [expr {$dir > 0 ? $y0 : $y0 + $width}]
        set sx0 [sca::snap [expr {$x - [dict get $row length] / 2.0}]]
        set strip [sca::strip $type $sx0 $y0 $width [dict get $row sections]]
        lassign [dict get $strip contact_y] cy0 cy1
        set cy [expr {($cy0 + $cy1) / 2.0}]
        if {abs($cy - ($y0 + $width_half)) > 1e-6} {
            error "sca::pair: the strip's contact is off its middle"
        }

        # bus rows, nearest first
        set bus_y [dict create]
        set bus_index 0
        foreach key $order {
            set net [dict get $nets $key]
            set yc [expr {$bus_edge - $dir * ([dict get $plan bus_gap] + $via_half + $bus_index * $bus_pitch)}]
            dict lappend bus_y $key $yc
            sca::rect metal2 $outer_left [expr {$yc - $via_half}] $outer_right [expr {$yc + $via_half}]
            dict lappend pieces $net [list $yc [expr {$via_half + $rule(via1_end)}] bus]
            incr bus_index
        }
        set stripe_far [expr {$bus_edge - $dir * [dict get $plan stripe_end]}]
        set stripe_near [expr {$cy + $dir * [dict get $plan stripe_half]}]

        # regions: contact column, local interconnect, mcon, stripe, via1
        set count [dict get $plan contacts]
        set mcons [dict get $plan mcons]
        set li_half [dict get $plan li_half]
        set mcon_pitch [expr {$rule(mcon_size) + $rule(mcon_space)}]
        foreach span [dict get $strip contacts] key [dict get $row regions] {
            lassign $span cx0 cx1
            for {set k [expr {-($count - 1) / 2}]} {$k <= ($count - 1) / 2} {incr k} {
                set yc [expr {$cy + $k * ($licon + $rule(licon_space))}]
                sca::rect $diffc $cx0 [expr {$yc - $half_licon}] $cx1 [expr {$yc + $half_licon}]
            }
            sca::rect locali $cx0 [expr {$cy - $li_half}] $cx1 [expr {$cy + $li_half}]
            for {set k 0} {$k < $mcons} {incr k} {
                set yc [expr {$cy + ($k - ($mcons - 1) / 2.0) * $mcon_pitch}]
                sca::rect viali $cx0 [expr {$yc - $half_mcon}] $cx1 [expr {$yc + $half_mcon}]
            }
            set sx [expr {$cx0 - ($column - $licon) / 2.0}]
            sca::rect metal1 $sx [expr {min($stripe_near, $stripe_far)}] [expr {$sx + $column}] [expr {max($stripe_near, $stripe_far)}]
            foreach yc [dict get $bus_y $key] {
                sca::rect via1 $sx [expr {$yc - $via_half}] [expr {$sx + $column}] [expr {$yc + $via_half}]
            }
        }

        # gate side: poly contacts, lines, local interconnect up to the lines
        set contact_y [expr {$gate_edge + $dir * [dict get $plan gate_offset]}]
        set line_y [dict create $near $contact_y body [expr {$contact_y + $dir * $line_pitch}] \
            $far [expr {$contact_y + 2 * $dir * $line_pitch}]]
        set poly_half [expr {$half_licon + $rule(licon_poly_end)}]
        set gates [dict get $strip gates]
        set kinds [dict get $row gates]
        for {set gate 0} {$gate < [llength $kinds]} {incr gate} {
            set kind [lindex $kinds $gate]
            dict incr fingers $kind
            lassign [lindex $gates $gate 0] gx0 gx1
            sca::rect poly $gx0 [expr {min($gate_edge, $contact_y)}] $gx1 [expr {max($gate_edge, $contact_y)}]
            if {$kind in {dummy iso}} {
                set gx [expr {($gx0 + $gx1) / 2.0}]
                set ly [dict get $line_y body]
                sca::poly_contact $gx $contact_y
                sca::rect locali [expr {$gx - $half_mcon}] [expr {min($contact_y, $ly)}] \
                    [expr {$gx + $half_mcon}] [expr {max($contact_y, $ly) + $half_mcon}]
                sca::rect viali [expr {$gx - $half_mcon}] [expr {$ly - $half_mcon}] \
                    [expr {$gx + $half_mcon}] [expr {$ly + $half_mcon}]
            }
        }
        set far_end [expr {[dict get $line_y $far] + $dir * $half_mcon}]
        foreach unit [dict get $row units] {
            lassign $unit letter gate drain
            set gx0 [lindex $gates $gate 0 0]
            set gx1 [lindex $gates [expr {$gate + 1}] 0 1]
            lassign [lindex [dict get $strip contacts] $drain] cx0 cx1
            set ux [expr {($cx0 + $cx1) / 2.0}]
            sca::rect poly $gx0 [expr {$contact_y - $poly_half}] $gx1 [expr {$contact_y + $poly_half}]
            sca::poly_contact $ux $contact_y
            sca::rect locali $cx0 [expr {min($contact_y, $far_end)}] $cx1 [expr {max($contact_y, $far_end)}]
            set ly [dict get $line_y $letter]
            sca::rect viali $cx0 [expr {$ly - $half_mcon}] $cx1 [expr {$ly + $half_mcon}]
        }
        foreach {which net x0 x1} [list body $body [expr {$tap_left}] [expr {$tap_right + $tap}] \
                A [dict get $nets ga] $ga_x0 [expr {$tap_right + $tap}] \
                B [dict get $nets gb] $tap_left $gb_x1] {
            set yc [dict get $line_y $which]
            set box [list $x0 [expr {$yc - $line / 2.0}] $x1 [expr {$yc + $line / 2.0}]]
            sca::rect metal1 {*}$box
            dict lappend lines $net $box
            if {$which eq "body"} {
                lappend tap_marks $yc
            } else {
                dict lappend pieces $net [list $yc [expr {$line / 2.0}] line]
            }
        }

        # buses on the body net end on the taps: via1, then mcon toward the strip
        dict for {key ys} $bus_y {
            if {[dict get $nets $key] ne $body} continue
            foreach yc $ys {
                set ym [expr {$yc + $dir * ($via_half + $rule(mcon_space) + $half_mcon)}]
                set y_via [expr {$yc - $dir * ($via_half + $rule(via1_end))}]
                set y_mcon [expr {$ym + $dir * ($half_mcon + $rule(met1_mcon_end))}]
                foreach tx [list $tap_left $tap_right] {
                    set cx [expr {$tx + $tap / 2.0}]
                    sca::rect via1 [expr {$cx - $via_half}] [expr {$yc - $via_half}] [expr {$cx + $via_half}] [expr {$yc + $via_half}]
                    sca::rect viali [expr {$cx - $half_mcon}] [expr {$ym - $half_mcon}] [expr {$cx + $half_mcon}] [expr {$ym + $half_mcon}]
                    sca::rect metal1 [expr {$cx - $via_half}] [expr {min($y_via, $y_mcon)}] [expr {$cx + $via_half}] [expr {max($y_via, $y_mcon)}]
                }
                lappend tap_marks $ym
            }
        }

        # drawn junctions
        foreach region [sca::strip_junctions $width [dict get $row sections]] key [dict get $row regions] {
            lassign $region area perimeter
            set net [dict get $nets $key]
            if {![dict exists $junctions $net]} {dict set junctions $net {0 0}}
            lassign [dict get $junctions $net] total_area total_perimeter
            dict set junctions $net [list [expr {$total_area + $area}] [expr {$total_perimeter + $perimeter}]]
        }
        lappend tap_marks $y0 [expr {$y0 + $width}]
        incr index
    }

    # tap columns over every strip and every mcon on the body
    set tap_low [expr {[tcl::mathfunc::min {*}$tap_marks] - $half_mcon}]
    set tap_high [expr {[tcl::mathfunc::max {*}$tap_marks] + $half_mcon}]
    foreach tx [list $tap_left $tap_right] {
        sca::tap $tap_type $tx $tap_low [expr {$tap_high - $tap_low}] y
    }
    foreach box [dict get $lines $body] {
        set yc [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
        foreach tx [list $tap_left $tap_right] {
            set cx [expr {$tx + $tap / 2.0}]
            sca::rect viali [expr {$cx - $half_mcon}] [expr {$yc - $half_mcon}] [expr {$cx + $half_mcon}] [expr {$yc + $half_mcon}]
        }
    }
    if {$type eq "p"} {
        set well $rule(nwell_diff)
        sca::rect nwell [expr {$tap_left - $well}] [expr {$tap_low - $well}] \
            [expr {$tap_right + $tap + $well}] [expr {$tap_high + $well}]
    }

    # joining columns with a via1 on every bus of their net
    set spans {}
    foreach entry $columns {
        lassign $entry net x0 x1
        set low {}
        set high {}
        foreach piece [dict get $pieces $net] {
            lassign $piece yc extent kind
            lappend low [expr {$yc - $extent}]
            lappend high [expr {$yc + $extent}]
            if {$kind eq "bus"} {
                sca::rect via1 $x0 [expr {$yc - $via_half}] $x1 [expr {$yc + $via_half}]
            }
        }
        lappend spans [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
    }

    # Each column spans as far as the column in its place on the other side,
    # so that the columns of A's and B's nets are mirror images even where the
    # rows put their pieces at different heights.
    set count [llength $left]
    for {set index 0} {$index < min($count, [llength $right])} {incr index} {
        lassign [lindex $spans $index] low_left high_left
        lassign [lindex $spans [expr {$count + $index}]] low_right high_right
        set span [list [expr {min($low_left, $low_right)}] [expr {max($high_left, $high_right)}]]
        lset spans $index $span
        lset spans [expr {$count + $index}] $span
    }

    set column_boxes [dict create]
    set least [sca::snap_up [expr {$rule(met1_area) / $column}]]
    foreach entry $columns span $spans {
        lassign $entry net x0 x1
        lassign $span y0 y1
        if {$y1 - $y0 < $least} {
            set middle [expr {($y0 + $y1) / 2.0}]
            set y0 [sca::snap [expr {$middle - $least / 2.0}]]
            set y1 [expr {$y0 + $least}]
        }
        sca::rect metal1 $x0 $y0 $x1 $y1
        dict lappend column_boxes $net [list $x0 $y0 $x1 $y1]
    }

    # LU.2 and LU.3: the middle of the longest strip is the farthest from
    # the tap contacts, which stand over the height of every strip
    set reach [expr {$half + $tap / 2.0}]
    if {$reach > $rule(tap_reach)} {
        error "sca::pair: diffusion reaches [format %.2f $reach] um from the taps, over the $rule(tap_reach) um of LU.2 and LU.3"
    }

    set y_low [dict get $options -y]
    return [dict create columns $column_boxes lines $lines junctions $junctions fingers $fingers \
        reach $reach extent [list $outer_left $y_low $outer_right [expr {$y_low + [dict get $plan height]}]] \
        plan $plan]
}

# Write the junction report of a pair cell: its size, finger counts and the
# drawn junction of every net that has diffusion, one a line.
proc sca::pair_report {path cell junctions fingers reach} {
    sca::magic select top cell
    lassign [sca::microns [sca::magic box values]] x0 y0 x1 y1
    sca::magic select clear
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set report [open $path w]
    puts $report "cell $cell"
    puts $report [format "size %.3f x %.3f um area %.2f um2" $width $height [expr {$width * $height}]]
    dict for {kind count} $fingers {
        puts $report "$kind gates $count"
    }
    dict for {net figures} $junctions {
        lassign $figures area perimeter
        puts $report [format "%s junction area %.4f um2 perimeter %.4f um" $net $area $perimeter]
    }
    puts $report [format "tap reach %.2f um" $reach]
    close $report
}

# Write the junction report of a cell of several pairs or banks, given as
# side and part: the junctions summed by net, the gates of each kind counted
# by side and the farthest reach of any part.
proc sca::parts_report {path cell parts} {
    set junctions {}
    set fingers {}
    set reach 0
    foreach {side part} $parts {
        dict for {net figures} [dict get $part junctions] {
            lassign $figures area perimeter
            if {![dict exists $junctions $net]} {dict set junctions $net {0 0}}
            lassign [dict get $junctions $net] total_area total_perimeter
            dict set junctions $net [list [expr {$total_area + $area}] [expr {$total_perimeter + $perimeter}]]
        }
        dict for {kind count} [dict get $part fingers] {
            dict set fingers "$side $kind" $count
        }
        set reach [expr {max($reach, [dict get $part reach])}]
    }
    sca::pair_report $path $cell $junctions $fingers $reach
}

# Draw a cell of one pair from the arguments of sca::pair: its ports on the
# first joining column of each net and on the body line of the first row,
# and in folder the cell's GDS and junction report.
proc sca::pair_cell {cell type width length pattern mode nets folder} {
    sca::magic drc off
    sca::magic cellname rename (UNNAMED) $cell
    sca::magic load $cell

    set pair [sca::pair $type $width $length $pattern $mode $nets]

    # ports on metal1, in the order of the nets
    set body [dict get $nets body]
    set ports {}
    foreach net [dict values $nets] {
        if {$net ne $body && $net ni $ports} {lappend ports $net}
    }
    foreach net $ports {
        sca::port $net {*}[lindex [dict get $pair columns $net] 0]
    }
    sca::port $body {*}[lindex [dict get $pair lines $body] 0]

    file mkdir $folder
    sca::magic gds write [file join $folder $cell.gds]
    sca::pair_report [file join $folder $cell.junctions] $cell \
        [dict get $pair junctions] [dict get $pair fingers] [dict get $pair reach]
}
