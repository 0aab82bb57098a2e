# sca_load: minimum nfet fingers in parallel between vdd and out.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_load.tcl

set finger_count 64
set fingers_per_row 16
set finger_width 0.42
set finger_length 0.15

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
set cell sca_load

# An even row starts and ends on a vdd region, so every out region is an
# inner one, shared by two fingers.
if {$fingers_per_row < 2 || $fingers_per_row % 2} {
    error "fingers per row must be even, not $fingers_per_row"
}
if {$finger_count < $fingers_per_row || $finger_count % $fingers_per_row} {
    error "finger count $finger_count is no multiple of $fingers_per_row fingers per row"
}
set rows [expr {$finger_count / $fingers_per_row}]
set sections [lrepeat $fingers_per_row [list $finger_length 1]]

drc off
cellname rename (UNNAMED) $cell
load $cell

# Rows of strips. Between two rows runs one local-interconnect bar, vdd and
# out by turns, so the gap holds a bar and its spacing to both rows' contacts.
# Bar j lies below row j; row j has vdd below it when j is even.
set li_space $sca::rule(li_space)
set li_width $sca::rule(li_width)
lassign [sca::strip_rows $rows $finger_width $sections] strips bars
set first [lindex $strips 0]
set last [lindex $strips end]
set x1 [dict get $first x1]
set contacts [dict get $first contacts]
set gates [dict get $first gates]
set diff_low [dict get $first y0]
set diff_high [dict get $last y1]

# Contacts to the bars: even contacts are drains on vdd, odd ones sources on out
for {set row 0} {$row < $rows} {incr row} {
    lassign [dict get [lindex $strips $row] li_y] li_low li_high
    set below [lindex $bars $row]
    set above [lindex $bars [expr {$row + 1}]]
    set index 0
    foreach span $contacts {
        lassign $span cx0 cx1
        set vdd_below [expr {$row % 2 == 0}]
        if {($index % 2 == 0) == $vdd_below} {
            sca::rect locali $cx0 [lindex $below 0] $cx1 $li_high
        } else {
            sca::rect locali $cx0 $li_low $cx1 [lindex $above 1]
        }
        incr index
    }
}

# vdd bars end at the last contact and are joined along the first contacts,
# out bars start at the second contact and are joined by a strap beyond the
# strip ends
set vdd_x0 [lindex $contacts 0 0]
set vdd_x1 [lindex $contacts 0 1]
set out_start [lindex $contacts 1 0]
set out_x0 [expr {[lindex $contacts end 1] + $li_space}]
set out_x1 [expr {$out_x0 + $li_width}]
set vdd_bars {}
set out_bars {}
set index 0
foreach bar $bars {
    lassign $bar bar_low bar_high
    if {$index % 2 == 0} {
        sca::rect locali $vdd_x0 $bar_low [lindex $contacts end 1] $bar_high
        lappend vdd_bars $bar
    } else {
        sca::rect locali $out_start $bar_low $out_x1 $bar_high
        lappend out_bars $bar
    }
    incr index
}
set vdd_low [lindex $vdd_bars 0 0]
set vdd_high [lindex $vdd_bars end 1]
set out_low [lindex $out_bars 0 0]
set out_high [lindex $out_bars end 1]
sca::rect locali $vdd_x0 $vdd_low $vdd_x1 $vdd_high
sca::rect locali $out_x0 $out_low $out_x1 $out_high

# Gates run straight through every row and meet a poly bar below the first
# row, which ends in the gate contact beyond the strip ends
set endcap $sca::rule(poly_endcap)
set poly_high [expr {$diff_low - $endcap}]
set poly_low [expr {$poly_high - $sca::rule(poly_width)}]
foreach spans $gates {
    lassign [lindex $spans 0] gx0 gx1
    sca::rect poly $gx0 $poly_low $gx1 [expr {$diff_high + $endcap}]
}
set half_licon [expr {$sca::rule(licon_size) / 2.0}]
set g_x [expr {$x1 + $sca::rule(polycon_diff) + $half_licon}]
set g_y [expr {($poly_low + $poly_high) / 2.0}]
set g_poly [sca::poly_contact $g_x $g_y]
sca::rect poly [lindex $gates 0 0 0] $poly_low $g_x $poly_high
set g_pad [sca::via_li_m1 $g_x $g_y]

# Contact stacks of vdd and out, halfway up their straps
set vdd_pad [sca::via_li_m1 [expr {($vdd_x0 + $vdd_x1) / 2.0}] [sca::snap [expr {($vdd_low + $vdd_high) / 2.0}]]]
set out_pad [sca::via_li_m1 [expr {($out_x0 + $out_x1) / 2.0}] [sca::snap [expr {($out_low + $out_high) / 2.0}]]]

# Substrate tap beside the vdd strap, over the height of the bars
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set tap_x0 [expr {-$sca::rule(diff_space) - $tap_breadth}]
set tap_low [lindex $bars 0 0]
set tap_high [lindex $bars end 1]
sca::ptap $tap_x0 $tap_low [expr {$tap_high - $tap_low}] y
set vss_pad [sca::via_li_m1 [expr {$tap_x0 + $tap_breadth / 2.0}] [sca::snap [expr {($tap_low + $tap_high) / 2.0}]]]

# LU.2: the far corners of the diffusion against the tap's contact column.
# The tap centres its contacts, so the outer ones sit within a contact pitch
# of the end enclosure.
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
sca::port vdd {*}$vdd_pad
sca::port out {*}$out_pad
sca::port g {*}$g_pad
sca::port vss {*}$vss_pad

# Drawn junctions: even regions of a row on vdd, odd ones on out
set junction [dict create vdd {0 0} out {0 0}]
set index 0
foreach region [sca::strip_junctions $finger_width $sections] {
    lassign $region area perimeter
    set net [expr {$index % 2 ? "out" : "vdd"}]
    lassign [dict get $junction $net] total_area total_perimeter
    dict set junction $net [list [expr {$total_area + $rows * $area}] [expr {$total_perimeter + $rows * $perimeter}]]
    incr index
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
puts $report [format "fingers %d rows %d" $finger_count $rows]
puts $report [format "size %.3f x %.3f um area %.2f um2" $width $height [expr {$width * $height}]]
foreach net {vdd out} {
    lassign [dict get $junction $net] area perimeter
    puts $report [format "%s junction area %.4f um2 perimeter %.2f um" $net $area $perimeter]
}
puts $report [format "tap reach %.2f um" $reach]
close $report
quit -noprompt
