# sca_footer: off-leakage stack under a column, gated by the NAND of its bits.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_footer.tcl

set stack_depth 6
set stack_length 0.18
set logic_width 0.42
set logic_length 0.15

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
set cell sca_footer

drc off
cellname rename (UNNAMED) $cell
load $cell

set half_licon [expr {$sca::rule(licon_size) / 2.0}]
set gate_pad_half [expr {$half_licon + $sca::rule(li_licon_end)}]

# Stack strip: vss contact, series gates, col contact
set stack [sca::strip n 0 0 $logic_width [list [list $stack_length $stack_depth]]]
lassign [dict get $stack contacts] stack_vss stack_col
set stack_gates [lindex [dict get $stack gates] 0]
set stack_top [dict get $stack y1]
set stack_right [dict get $stack x1]
lassign [dict get $stack li_y] li_low li_high
lassign [dict get $stack contact_y] cy0 cy1
set stack_contact_y [expr {($cy0 + $cy1) / 2.0}]
set li_offset [expr {$li_low - [dict get $stack y0]}]
set li_reach [expr {$li_high - $stack_top}]

# Stack gates joined above the strip, with their contact at the right end
set gate_y [expr {max($li_high + $sca::rule(li_space) + $gate_pad_half,
                      $stack_top + $sca::rule(polycon_diff) + $half_licon)}]
set riser_x [sca::snap [expr {[lindex $stack_gates end 1] - $sca::rule(poly_width) / 2.0}]]
set gate_poly [sca::poly_contact $riser_x $gate_y]
sca::rect poly [lindex $stack_gates 0 0] [expr {min($stack_top + $sca::rule(poly_endcap), [lindex $gate_poly 1])}] \
    [lindex $stack_gates end 1] [lindex $gate_poly 3]
set gate_pad [sca::via_li_m1 $riser_x $gate_y 0]

# NAND pull-down: four series gates on one strip above the stack. Both NAND
# strips stretch their inner regions so that the four input contacts fit in
# one row and each input is one straight gate through both strips.
set region [sca::contact_row_region $logic_length]
set down_y [expr {[lindex $gate_poly 3] + $sca::rule(poly_space) + $sca::rule(poly_endcap)}]
set down [sca::strip n 0 $down_y $logic_width [list [list $logic_length 4]] $region]
lassign [dict get $down contacts] down_vss down_nand
set input_gates [lindex [dict get $down gates] 0]
set down_top [dict get $down y1]
lassign [dict get $down contact_y] cy0 cy1
set down_contact_y [expr {($cy0 + $cy1) / 2.0}]

# Input contacts in one row between the strips
set input_y [expr {$down_top + $li_reach + $sca::rule(li_space) + $gate_pad_half}]
set input_pads {}
foreach span $input_gates {
    lassign $span gx0 gx1
    set x [expr {($gx0 + $gx1) / 2.0}]
    sca::poly_contact $x $input_y
    lappend input_pads [sca::via_li_m1 $x $input_y]
}

# NAND pull-up: four parallel pfets, vdd at both ends and in the middle
set up_y [expr {max($input_y + $half_licon + $sca::rule(polycon_pdiff),
                    $input_y + $gate_pad_half + $sca::rule(li_space) - $li_offset,
                    $down_top + $sca::rule(nwell_ndiff) + $sca::rule(nwell_diff))}]
set up [sca::strip p 0 $up_y $logic_width [lrepeat 4 [list $logic_length 1]] $region]
set up_contacts [dict get $up contacts]
set up_top [dict get $up y1]
set up_right [dict get $up x1]
lassign [dict get $up contact_y] cy0 cy1
set up_contact_y [expr {($cy0 + $cy1) / 2.0}]
foreach span $input_gates {
    lassign $span gx0 gx1
    sca::rect poly $gx0 [expr {$down_top + $sca::rule(poly_endcap)}] $gx1 [expr {$up_y - $sca::rule(poly_endcap)}]
}

# n-tap above the pull-up strip, in the strip's well
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set ntap_y [expr {$up_top + $sca::rule(diff_space)}]
sca::tap n 0 $ntap_y $up_right x
set well $sca::rule(nwell_diff)
sca::rect nwell [expr {-$well}] [expr {$up_y - $well}] [expr {$up_right + $well}] [expr {$ntap_y + $tap_breadth + $well}]
foreach index {0 2 4} {
    lassign [lindex $up_contacts $index] cx0 cx1
    sca::rect locali $cx0 [expr {$up_contact_y}] $cx1 $ntap_y
}
set vdd_pad [sca::via_li_m1 [expr {$up_right / 2.0}] [expr {$ntap_y + $tap_breadth / 2.0}] 0]

# NAND output in metal1: both pull-up drains, the pull-down end and the stack gate
set nand_pads {}
foreach index {1 3} {
    lassign [lindex $up_contacts $index] cx0 cx1
    lappend nand_pads [sca::via_li_m1 [expr {($cx0 + $cx1) / 2.0}] $up_contact_y 0]
}
lassign [lindex $nand_pads 0] bar_x0 bar_y0
set bar_y1 [lindex $nand_pads 0 3]
set riser_half [expr {$half_licon + $sca::rule(met1_mcon_side)}]
sca::rect metal1 $bar_x0 $bar_y0 [expr {$riser_x + $riser_half}] $bar_y1
lassign $down_nand cx0 cx1
set down_pad [sca::via_li_m1 [expr {($cx0 + $cx1) / 2.0}] $down_contact_y 0]
sca::rect metal1 [lindex $down_pad 0] [lindex $down_pad 1] [expr {$riser_x + $riser_half}] [lindex $down_pad 3]
sca::rect metal1 [expr {$riser_x - $riser_half}] [lindex $gate_pad 1] [expr {$riser_x + $riser_half}] $bar_y1

# Substrate tap left of both n strips, tied to both vss contacts
set tap_x [expr {-$sca::rule(diff_space) - $tap_breadth}]
sca::ptap $tap_x 0 $down_y y
lassign $stack_vss cx0 cx1
sca::rect locali $tap_x $li_low $cx1 $li_high
lassign $down_vss cx0 cx1
sca::rect locali $cx0 $li_high $cx1 [expr {$down_y + $li_offset + $sca::rule(licon_size)}]
set vss_pad [sca::via_li_m1 [expr {$tap_x + $tap_breadth / 2.0}] [expr {$down_y / 2.0}]]

# Column contact
lassign $stack_col cx0 cx1
set col_pad [sca::via_li_m1 [expr {($cx0 + $cx1) / 2.0}] $stack_contact_y]

# Ports on metal1
sca::port col {*}$col_pad
foreach index {0 1 2 3} pad $input_pads {
    sca::port c$index {*}$pad
}
sca::port vdd {*}$vdd_pad
sca::port vss {*}$vss_pad

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
