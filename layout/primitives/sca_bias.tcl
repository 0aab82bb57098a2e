# sca_bias: diode-connected replica of the arrays' stochastic device, from vg to vss.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_bias.tcl

set stack_count 16
set stack_height 4
set stacks_per_row 4

# the arrays' stochastic device, the only size this cell draws
set device_width 0.42
set device_length 0.15

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
set cell sca_bias

# A row is dummy | stacks | dummy, its contacted regions vss and vg by turns.
# An even number of stacks per row puts vss next to both dummies, so each
# dummy has both sides on vss.
if {$stack_height ni {1 4}} {
    error "stack height must be 1 or 4, not $stack_height"
}
if {![string is integer -strict $stacks_per_row] || $stacks_per_row < 2 || $stacks_per_row % 2} {
    error "stacks per row must be even, not $stacks_per_row"
}
if {![string is integer -strict $stack_count] || $stack_count < 1} {
    error "stack count must be a positive whole number, not $stack_count"
}
if {$stack_count % $stacks_per_row} {
    error "stack count $stack_count is no multiple of $stacks_per_row stacks per row"
}
set rows [expr {$stack_count / $stacks_per_row}]
set dummy [list $device_length 1]
set sections [concat [list $dummy] [lrepeat $stacks_per_row [list $device_length $stack_height]] [list $dummy]]

# Net of each contact along a row: both ends and every odd contact on vss
set contact_nets {}
set last_contact [expr {$stacks_per_row + 2}]
for {set index 0} {$index <= $last_contact} {incr index} {
    if {$index == 0 || $index == $last_contact || $index % 2} {
        lappend contact_nets vss
    } else {
        lappend contact_nets vg
    }
}

drc off
cellname rename (UNNAMED) $cell
load $cell

# Rows of strips with one local-interconnect bar between two rows, vss and
# vg by turns, as in sca_load. Bar j lies below row j and is vss when j is
# even.
set li_space $sca::rule(li_space)
set li_width $sca::rule(li_width)
lassign [sca::strip_rows $rows $device_width $sections] strips bars
set first [lindex $strips 0]
set last [lindex $strips end]
set x1 [dict get $first x1]
set contacts [dict get $first contacts]
set gates [dict get $first gates]
set diff_low [dict get $first y0]
set diff_high [dict get $last y1]

# Contacts to the bars of their nets
for {set row 0} {$row < $rows} {incr row} {
    lassign [dict get [lindex $strips $row] li_y] li_low li_high
    set below [lindex $bars $row]
    set above [lindex $bars [expr {$row + 1}]]
    set vss_below [expr {$row % 2 == 0}]
    foreach span $contacts net $contact_nets {
        lassign $span cx0 cx1
        if {($net eq "vss") == $vss_below} {
            sca::rect locali $cx0 [lindex $below 0] $cx1 $li_high
        } else {
            sca::rect locali $cx0 $li_low $cx1 [lindex $above 1]
        }
    }
}

# Substrate tap left of the strips. Its local interconnect is the vss strap:
# vss bars run from it to the last contact. vg bars run from the first vg
# contact to a strap beyond the strip ends.
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set tap_x0 [expr {-$sca::rule(diff_space) - $tap_breadth}]
set vg_x0 [expr {[lindex $contacts end 1] + $li_space}]
set vg_x1 [expr {$vg_x0 + $li_width}]
set vg_bars {}
set index 0
foreach bar $bars {
    lassign $bar bar_low bar_high
    if {$index % 2 == 0} {
        sca::rect locali $tap_x0 $bar_low [lindex $contacts end 1] $bar_high
    } else {
        sca::rect locali [lindex $contacts 2 0] $bar_low $vg_x1 $bar_high
        lappend vg_bars $bar
    }
    incr index
}

# Dummy gates run through every row and end below the first in a poly
# contact that hangs from the lowest vss bar, clear of the diffusion
set half_licon [expr {$sca::rule(licon_size) / 2.0}]
set licon_reach [expr {$half_licon + $sca::rule(li_licon_end)}]
lassign [lindex $bars 0] bar_low bar_high
set dummy_y [sca::snap [expr {min($bar_high - $licon_reach,
                                  $diff_low - $sca::rule(polycon_diff) - $half_licon)}]]
set endcap $sca::rule(poly_endcap)
foreach spans [list [lindex $gates 0] [lindex $gates end]] {
    lassign [lindex $spans 0] gx0 gx1
    set gate_x [expr {($gx0 + $gx1) / 2.0}]
    sca::poly_contact $gate_x $dummy_y
    sca::rect poly $gx0 $dummy_y $gx1 [expr {$diff_high + $endcap}]
    sca::rect locali [expr {$gate_x - $half_licon}] [expr {$dummy_y - $licon_reach}] \
        [expr {$gate_x + $half_licon}] $bar_high
}

# Stack gates run up past the dummies' ends to a poly bar, which ends in a
# poly contact on the vg strap
set poly_low [expr {$diff_high + $endcap + $sca::rule(poly_space)}]
set poly_high [expr {$poly_low + $sca::rule(poly_width)}]
foreach spans [lrange $gates 1 end-1] {
    foreach span $spans {
        lassign $span gx0 gx1
        sca::rect poly $gx0 [expr {$diff_low - $endcap}] $gx1 $poly_high
    }
}
set g_x [expr {($vg_x0 + $vg_x1) / 2.0}]
set g_y [expr {($poly_low + $poly_high) / 2.0}]
set g_poly [sca::poly_contact $g_x $g_y]
sca::rect poly [lindex $gates 1 0 0] $poly_low $g_x $poly_high

# vg strap from the lowest vg bar to the gate contact
set vg_low [lindex $vg_bars 0 0]
set vg_high [expr {$g_y + $licon_reach}]
sca::rect locali $vg_x0 $vg_low $vg_x1 $vg_high
set vg_pad [sca::via_li_m1 $g_x [sca::snap [expr {($vg_low + $vg_high) / 2.0}]]]

# Tap over the height of the bars and the dummies' contacts
set tap_low [expr {$dummy_y - $licon_reach}]
set tap_high [lindex $bars end 1]
sca::ptap $tap_x0 $tap_low [expr {$tap_high - $tap_low}] y
set vss_pad [sca::via_li_m1 [expr {$tap_x0 + $tap_breadth / 2.0}] [sca::snap [expr {($tap_low + $tap_high) / 2.0}]]]

# LU.2: the far corners of the diffusion against the tap's contact column,
# whose outer contacts sit within a contact pitch of the end enclosure
set contact_x [expr {$tap_x0 + $sca::rule(licon_diff_end) + $sca::rule(licon_size)}]
set contact_inset [expr {$sca::rule(licon_tap_end) + 2 * $sca::rule(licon_size)}]
set contact_low [expr {$tap_low + $contact_inset}]
set contact_high [expr {$tap_high - $contact_inset}]
set reach 0
foreach y [list $diff_low $diff_high] {
    set dy [expr {max(0, $contact_low - $y, $y - $contact_high)}]
    set reach [expr {max($reach, hypot($x1 - $contact_x, $dy))}]
}
if {$reach > $sca::rule(tap_reach)} {
    error "n-diffusion reaches [format %.2f $reach] um from the tap, over the $sca::rule(tap_reach) um of LU.2"
}

# Ports on metal1
sca::port vg {*}$vg_pad
sca::port vss {*}$vss_pad

# Drawn junctions of one row: contacted regions on their nets, the regions
# inside a stack on nets of their own
set junction [dict create vss {0 0} vg {0 0} inner {0 0}]
set regions [sca::strip_junctions $device_width $sections]
set nets {}
foreach section $sections net [lrange $contact_nets 0 end-1] {
    lappend nets $net {*}[lrepeat [expr {[lindex $section 1] - 1}] inner]
}
lappend nets [lindex $contact_nets end]
foreach region $regions net $nets {
    lassign $region area perimeter
    lassign [dict get $junction $net] total_area total_perimeter
    dict set junction $net [list [expr {$total_area + $rows * $area}] [expr {$total_perimeter + $rows * $perimeter}]]
}

# Write the layout and its junction figures
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
select top cell
lassign [sca::microns [box values]] bx0 by0 bx1 by1
set width [expr {$bx1 - $bx0}]
set height [expr {$by1 - $by0}]
set report [open [file join $out $cell.junctions] w]
puts $report [format "stacks %d height %d rows %d devices %d dummies %d" \
    $stack_count $stack_height $rows [expr {$stack_count * $stack_height}] [expr {2 * $rows}]]
puts $report [format "size %.3f x %.3f um area %.2f um2" $width $height [expr {$width * $height}]]
foreach net {vss vg inner} {
    lassign [dict get $junction $net] area perimeter
    puts $report [format "%s junction area %.4f um2 perimeter %.2f um" $net $area $perimeter]
}
puts $report [format "tap reach %.2f um" $reach]
close $report
quit -noprompt
