# sca_unit: stochastic nfet in parallel with a series-stack switch.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_unit.tcl

set switch_segments 6
set switch_length 0.18
set stochastic_width 0.42
set stochastic_length 0.15

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
set cell sca_unit

drc off
cellname rename (UNNAMED) $cell
load $cell

# One strip: bot contact, stochastic gate, top contact, switch stack, bot contact
set strip [sca::strip n 0 0 $stochastic_width \
    [list [list $stochastic_length 1] [list $switch_length $switch_segments]]]
lassign [dict get $strip contacts] bot_left top_contact bot_right
lassign [dict get $strip gates] stochastic_gates switch_gates
set y1 [dict get $strip y1]
set x1 [dict get $strip x1]
lassign [dict get $strip li_y] li_low li_high
lassign [dict get $strip contact_y] cy0 cy1
set contact_y [expr {($cy0 + $cy1) / 2.0}]

# Gate contacts above the strip, clear of the diffusion and of the top
# contact's local interconnect and metal1
set half_licon [expr {$sca::rule(licon_size) / 2.0}]
set gate_y [expr {max($li_high + $sca::rule(li_space) + $sca::rule(li_licon_end) + $half_licon,
                      $y1 + $sca::rule(polycon_diff) + $half_licon,
                      $contact_y + 2 * [sca::via_reach] + $sca::rule(met1_space))}]
set top_endcap [expr {$y1 + $sca::rule(poly_endcap)}]

lassign [lindex $stochastic_gates 0] gx0 gx1
set g_x [expr {($gx0 + $gx1) / 2.0}]
set g_poly [sca::poly_contact $g_x $gate_y]
sca::rect poly $gx0 $top_endcap $gx1 [lindex $g_poly 1]
set g_pad [sca::via_li_m1 $g_x $gate_y]

set cx0 [lindex $switch_gates 0 0]
set cx1 [lindex $switch_gates end 1]
set c_x [sca::snap [expr {($cx0 + $cx1) / 2.0}]]
set c_poly [sca::poly_contact $c_x $gate_y]
sca::rect poly $cx0 $top_endcap $cx1 [lindex $c_poly 3]
set c_pad [sca::via_li_m1 $c_x $gate_y]

# Top contact to metal1
set top_x [expr {([lindex $top_contact 0] + [lindex $top_contact 1]) / 2.0}]
set top_pad [sca::via_li_m1 $top_x $contact_y]

# Both bot contacts joined in local interconnect under the strip
set bar_high [expr {$li_low - $sca::rule(li_space)}]
set bar_low [expr {$bar_high - $sca::rule(li_width)}]
sca::rect locali [lindex $bot_left 0] $bar_low [lindex $bot_left 1] $li_high
sca::rect locali [lindex $bot_right 0] $bar_low [lindex $bot_right 1] $li_high
sca::rect locali [lindex $bot_left 0] $bar_low [lindex $bot_right 1] $bar_high
set bot_pad [sca::via_li_m1 $c_x [expr {($bar_low + $bar_high) / 2.0}] 0]

# Substrate tap beside the bot end of the strip
set tap_gap $sca::rule(diff_space)
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set tap_low $bar_low
set tap_high [lindex $c_poly 3]
sca::ptap [expr {-$tap_gap - $tap_breadth}] $tap_low [expr {$tap_high - $tap_low}] y
set vss_pad [sca::via_li_m1 [expr {-$tap_gap - $tap_breadth / 2.0}] [expr {($tap_low + $tap_high) / 2.0}]]

# Ports on metal1
sca::port top {*}$top_pad
sca::port bot {*}$bot_pad
sca::port g {*}$g_pad
sca::port c {*}$c_pad
sca::port vss {*}$vss_pad

# Abutment box for the tiler: the drawn extent grown on every side by half
# the diffusion spacing, the widest spacing of the layers that reach a side
# (diffusion and tap 0.27, poly 0.21, li 0.17, metal1 0.14 um). Neighbours in
# any mirroring then keep every spacing and touch nowhere.
set margin [expr {ceil($sca::rule(diff_space) / 2.0 / $sca::rule(grid) - 1e-6) * $sca::rule(grid)}]
select top cell
lassign [sca::microns [box values]] x0 y0 x1 y1
select clear
property FIXED_BBOX [join [list [sca::um [expr {$x0 - $margin}]] [sca::um [expr {$y0 - $margin}]] \
    [sca::um [expr {$x1 + $margin}]] [sca::um [expr {$y1 + $margin}]]]]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
