# sca_twin_array: twin 4x4 arrays of sca_unit with their footers and loads,
# array B the mirror image of array A, each in its own p-tap guard ring.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_twin_array.tcl

# 64 load fingers, the array study's choice: beyond 64 the fixed offset hardly
# falls while the median |dV| does, and 256 cost 8 times per operating point
set load_fingers 64
set rows 4
set columns 4
set axis_gap 2.0
set wire 0.17

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib tile.tcl]
source [file join $root layout lib tap.tcl]
set cell sca_twin_array
set half_cell sca_twin_half

# Primitives, and the load's finger count from its generator's report
drc off
foreach primitive {sca_unit sca_footer sca_load} {
    sca::read_built $root $primitive
}
set report [file join $root build gds sca_load.junctions]
if {![file readable $report]} {
    error "no load report $report: build sca_load first"
}
set stream [open $report]
set first_line [lindex [split [read $stream] \n] 0]
close $stream
if {![regexp {^fingers (\d+) } $first_line -> drawn_fingers] || $drawn_fingers != $load_fingers} {
    error "sca_load reports '$first_line', not the $load_fingers fingers of this block"
}

set unit_ports [sca::port_rects sca_unit {top bot g c}]
set footer_ports [sca::port_rects sca_footer {col c0 c1 c2 c3 vdd vss}]
set load_ports [sca::port_rects sca_load {vdd out g}]
set unit_box [sca::abutment_box sca_unit]
set footer_box [sca::abutment_box sca_footer]
set load_box [sca::abutment_box sca_load]

set space $sca::rule(met1_space)
set via_half [expr {$sca::rule(via1_size) / 2.0}]
set via_end [expr {$via_half + $sca::rule(via1_end)}]
set bar [expr {2 * $via_half}]

proc centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# One array, drawn once and placed twice
cellname rename (UNNAMED) $half_cell
load $half_cell

# Units: tiler row r holds row 3 - r of every column, so row 0 lies at the top
set placed [sca::tile sca_unit $rows $columns]
proc unit_pad {row column name} {
    lassign [dict get $::placed sca_unit_row[expr {$::rows - 1 - $row}]_column$column] x y orientation
    return [sca::placed_rect [dict get $::unit_ports $name] $::unit_box $x $y $orientation]
}
lassign $unit_box ux0 uy0 ux1 uy1
set pitch_x [expr {$ux1 - $ux0}]
set units_top [expr {$rows * ($uy1 - $uy0)}]
set right_edge [expr {$columns * $pitch_x}]

# Series links in metal1: from a cell's bot pad left past the lower cell's g
# pad, down, and into the lower cell's top pad from the right
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows - 1} {incr row} {
        lassign [unit_pad $row $column bot] bx0 by0 bx1 by1
        lassign [unit_pad [expr {$row + 1}] $column top] tx0 ty0 tx1 ty1
        set vx0 [expr {$tx1 + $space}]
        set vx1 [expr {$vx0 + $wire}]
        sca::rect metal1 $tx0 [expr {$ty1 - $wire}] $vx1 $ty1
        sca::rect metal1 $vx0 [expr {$ty1 - $wire}] $vx1 $by1
        sca::rect metal1 $vx0 $by0 $bx1 $by1
    }
}

# Bit tracks start right of the c pads' vias, rows 3 to 0 from left to right
# at the pitch of the footer's inputs
lassign [centre [unit_pad 0 0 c]] c_x
lassign [centre [dict get $footer_ports c0]] c0_x
lassign [centre [dict get $footer_ports c1]] c1_x
set track_pitch [expr {$c1_x - $c0_x}]
set track_x0 [sca::snap [expr {$c_x + $bar + $sca::rule(met2_space)}]]
proc track_x {row column} {
    return [expr {$::track_x0 + ($::rows - 1 - $row) * $::track_pitch + $column * $::pitch_x}]
}

# Footers mirrored about x, so that col faces the units, with input c0 to c3
# under the tracks of rows 3 to 0. A channel between footers and units
# carries each col to the bot pad of its column's last cell.
lassign $footer_box fx0 fy0 fx1 fy1
set channel_high [expr {[lindex [unit_pad [expr {$rows - 1}] 0 bot] 1] - $space}]
set channel_low [expr {$channel_high - $wire}]
set footer_y [expr {$channel_low - $space - ($fy1 - $fy0)}]
set footer_pads {}
for {set column 0} {$column < $columns} {incr column} {
    set x [sca::snap [expr {[track_x [expr {$rows - 1}] $column] - ($c0_x - $fx0)}]]
    sca::place sca_footer sca_footer_column$column $x $footer_y v
    set pads [dict create]
    foreach name {col c0 c1 c2 c3 vdd vss} {
        dict set pads $name [sca::placed_rect [dict get $footer_ports $name] $footer_box $x $footer_y v]
    }
    lappend footer_pads $pads
    set right_edge [expr {max($right_edge, [lindex [sca::placed_rect $footer_box $footer_box $x $footer_y v] 2])}]

    lassign [dict get $pads col] kx0 ky0 kx1 ky1
    lassign [unit_pad [expr {$rows - 1}] $column bot] bx0 by0 bx1 by1
    sca::rect metal1 $kx0 $ky0 $kx1 $channel_high
    sca::rect metal1 $bx0 $channel_low $kx1 $channel_high
    sca::rect metal1 $bx0 $channel_low $bx1 $by1
}

# vdd rail under the footers, each footer's vdd pad dropped onto it, and a
# tap row under the rail, whose metal1 carries vss to the footers' taps
set vdd_high [expr {$footer_y - $space}]
set vdd_low [expr {$vdd_high - $bar}]
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set bottom [expr {$vdd_low - $space - $tap_breadth}]
foreach pads $footer_pads {
    lassign [dict get $pads vdd] px0 py0 px1 py1
    sca::rect metal1 $px0 $vdd_low $px1 $py1
}

# Bit tracks in metal2 from the bottom edge through their footer input up to
# their cell's c pad
for {set column 0} {$column < $columns} {incr column} {
    set pads [lindex $footer_pads $column]
    for {set row 0} {$row < $rows} {incr row} {
        set x [track_x $row $column]
        set input c[expr {$rows - 1 - $row}]
        lassign [centre [dict get $pads $input]] px py
        if {abs($px - $x) > 1e-6} {
            error "footer input $input at $px is off its track at $x"
        }
        sca::via_m1_m2 $px $py
        lassign [centre [unit_pad $row $column c]] cx cy
        sca::via_m1_m2 $cx $cy
        sca::rect metal2 [expr {$cx - $via_half}] [expr {$cy - $via_half}] [expr {$x + $via_half}] [expr {$cy + $via_half}]
        sca::rect metal2 [expr {$x - $via_half}] $bottom [expr {$x + $via_half}] [expr {$cy + $via_half}]
        set right_edge [expr {max($right_edge, $x + $via_end)}]
    }
}
set right_edge [sca::snap $right_edge]

# Tap rows under the vdd rail and above the units, the upper one half a
# diffusion space beyond the units' abutment boxes, which hold the other half.
# Each footer's tap joins the lower row through a metal2 riser.
sca::taprow 0 $bottom $right_edge
set vss_y [expr {$bottom + $tap_breadth / 2.0}]
foreach pads $footer_pads {
    lassign [centre [dict get $pads vss]] x y
    sca::via_m1_m2 $x $y
    sca::rect metal2 [expr {$x - $via_half}] $vss_y [expr {$x + $via_half}] $y
    sca::via_m1_m2 $x $vss_y 0
}
set tap_low [sca::snap [expr {$units_top + $sca::rule(diff_space) / 2.0}]]
sca::taprow 0 $tap_low $right_edge
set upper_vss_y [expr {$tap_low + $tap_breadth / 2.0}]
set out_low [expr {$tap_low + $tap_breadth + $space}]
set out_high [expr {$out_low + $bar}]
set out_y [expr {($out_low + $out_high) / 2.0}]
set vg_low [expr {$out_high + $space}]
set vg_high [expr {$vg_low + $bar}]
set vg_y [expr {($vg_low + $vg_high) / 2.0}]

# Each column's top pad to the output bus: a metal1 stub right of the pad,
# clear of the g pad above it, then a metal2 riser
set out_left $right_edge
for {set column 0} {$column < $columns} {incr column} {
    lassign [unit_pad 0 $column top] tx0 ty0 tx1 ty1
    set x [expr {$tx1 + $space + $via_half}]
    set y [expr {$ty1 - $via_end}]
    sca::rect metal1 $tx0 [expr {$ty1 - 2 * $via_end}] [expr {$x + $via_half}] $ty1
    sca::via_m1_m2 $x $y
    sca::rect metal2 [expr {$x - $via_half}] $y [expr {$x + $via_half}] $out_y
    sca::via_m1_m2 $x $out_y 0
    set out_left [expr {min($out_left, $x - $via_end)}]
}

# Every stochastic gate to the gate rail along one metal2 track per column
set vg_left $right_edge
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        lassign [centre [unit_pad $row $column g]] x y
        sca::via_m1_m2 $x $y
    }
    lassign [centre [unit_pad [expr {$rows - 1}] $column g]] x low
    sca::rect metal2 [expr {$x - $via_half}] $low [expr {$x + $via_half}] $vg_y
    sca::via_m1_m2 $x $vg_y 0
    set vg_left [expr {min($vg_left, $x - $via_end)}]
}

# Load above the gate rail: its gate dropped onto the rail, its output by a
# metal2 riser onto the bus
set load_y [expr {$vg_high + $space}]
sca::place sca_load sca_load 0 $load_y 0
set load_pads [dict create]
foreach name {vdd out g} {
    dict set load_pads $name [sca::placed_rect [dict get $load_ports $name] $load_box 0 $load_y 0]
}
lassign [dict get $load_pads g] gx0 gy0 gx1 gy1
sca::rect metal1 $gx0 $vg_low $gx1 $gy0
lassign [centre [dict get $load_pads out]] x y
sca::via_m1_m2 $x $y
sca::rect metal2 [expr {$x - $via_half}] $out_y [expr {$x + $via_half}] $y
sca::via_m1_m2 $x $out_y 0

# vdd spine in metal2 left of the units, from the rail to the load
set spine_x [expr {-$sca::rule(diff_space) - $via_end}]
lassign [centre [dict get $load_pads vdd]] x y
sca::via_m1_m2 $x $y
set vdd_y [expr {($vdd_low + $vdd_high) / 2.0}]
sca::via_m1_m2 $spine_x $vdd_y 0
sca::rect metal2 [expr {$spine_x - $via_half}] $vdd_y [expr {$spine_x + $via_half}] [expr {$y + $via_half}]
sca::rect metal2 [expr {$spine_x - $via_half}] [expr {$y - $via_half}] $x [expr {$y + $via_half}]

# Rails and bus to the edge that faces the other array
sca::rect metal1 [expr {$spine_x - $via_end}] $vdd_low $right_edge $vdd_high
sca::rect metal1 $out_left $out_low $right_edge $out_high
sca::rect metal1 $vg_left $vg_low $right_edge $vg_high

# Twin arrays: B mirrored about the axis, each in its own ring
cellname create $cell
load $cell
lassign [sca::abutment_box $half_cell] hx0 hy0 hx1 hy1
if {abs($hx1 - $right_edge) > 1e-6 || abs($hy0 - $bottom) > 1e-6} {
    error "the array reaches $hx0 $hy0 $hx1 $hy1 beyond its rails at $right_edge and $bottom"
}
set ring_reach [expr {$sca::rule(diff_space) + $tap_breadth}]
set axis [sca::snap [expr {$hx1 + $ring_reach + $axis_gap / 2.0}]]
proc mirror {x} {
    return [expr {2 * $::axis - $x}]
}
sca::place $half_cell array_a $hx0 $hy0 0
sca::place $half_cell array_b [mirror $hx1] $hy0 h
set ring_a [sca::ring $hx0 $hy0 $hx1 $hy1 p]
sca::ring [mirror $hx1] $hy0 [mirror $hx0] $hy1 p

# Outputs to the axis, half a metal space short of it; gate rail and supply
# across it
set half_space [expr {$space / 2.0}]
sca::rect metal1 $hx1 $out_low [expr {$axis - $half_space}] $out_high
sca::rect metal1 [expr {$axis + $half_space}] $out_low [mirror $hx1] $out_high
sca::rect metal1 $hx1 $vg_low [mirror $hx1] $vg_high
sca::rect metal1 $hx1 $vdd_low [mirror $hx1] $vdd_high

# Both tap rows across the axis, joined to the rings' sides where they cross
set tap_lines [list $vss_y $upper_vss_y]
set side_x [expr {$hx1 + $sca::rule(diff_space) + $tap_breadth / 2.0}]
foreach y $tap_lines {
    sca::rect metal1 $hx1 [expr {$y - $tap_breadth / 2.0}] [mirror $hx1] [expr {$y + $tap_breadth / 2.0}]
    sca::via_li_m1 $side_x $y 0
    sca::via_li_m1 [mirror $side_x] $y 0
}

# Challenge bus under the rings, clear of each ring's pad, one metal1 line
# per bit from its track in array A to its mirror in array B
set pad_bottom [lindex [dict get $ring_a pad] 1]
set bus_top [expr {$pad_bottom - $space}]
set bus_pitch [expr {$bar + $space}]
set bit_lines {}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set bit [expr {4 * $column + $row}]
        set y [expr {$bus_top - $via_half - $bit * $bus_pitch}]
        set x [track_x $row $column]
        foreach track [list $x [mirror $x]] {
            sca::rect metal2 [expr {$track - $via_half}] $y [expr {$track + $via_half}] $hy0
            sca::via_m1_m2 $track $y 0
        }
        sca::rect metal1 [expr {$x - $via_end}] [expr {$y - $via_half}] [expr {[mirror $x] + $via_end}] [expr {$y + $via_half}]
        dict set bit_lines $bit $y
    }
}

# Ports on metal1 at the axis
set label [expr {$bar / 2.0}]
sca::port outa [expr {$axis - $half_space - $bar}] $out_low [expr {$axis - $half_space}] $out_high
sca::port outb [expr {$axis + $half_space}] $out_low [expr {$axis + $half_space + $bar}] $out_high
sca::port vg [expr {$axis - $label}] $vg_low [expr {$axis + $label}] $vg_high
for {set bit 0} {$bit < $rows * $columns} {incr bit} {
    set y [dict get $bit_lines $bit]
    sca::port "c\[$bit\]" [expr {$axis - $label}] [expr {$y - $via_half}] [expr {$axis + $label}] [expr {$y + $via_half}]
}
sca::port vdd [expr {$axis - $label}] $vdd_low [expr {$axis + $label}] $vdd_high
sca::port vss [expr {$axis - $label}] [expr {$vss_y - $tap_breadth / 2.0}] [expr {$axis + $label}] [expr {$vss_y + $tap_breadth / 2.0}]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
