# sca_comparator: the strong-arm comparator, its halves mirror images about
# the vertical axis, inside its own p-tap guard ring.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_comparator.tcl

# space between rows, at least the implant spacing; under the input pair
# the drain lanes may step sideways
set row_gap 0.4
set lane_gap 1.2
# length of the tail's short bar under the input pair
set under_length 2.0

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib tile.tcl]
source [file join $root layout lib tap.tcl]
set cell sca_comparator
set core_cell sca_comparator_core

# Primitives, their boxes and ports
drc off
set primitives {
    sca_ccpair   {da db ga gb s body}
    sca_regen    {qa qb sa sb vdd vss}
    sca_tail     {d g vdd}
    sca_reset    {sa qa qb sb tail g vss}
    sca_inverter {in out vdd vss}
}
dict for {primitive names} $primitives {
    sca::read_built $root $primitive
}
dict for {primitive names} $primitives {
    set boxes($primitive) [sca::abutment_box $primitive]
    set ports($primitive) [sca::port_rects $primitive $names]
}

set space $sca::rule(met1_space)
set via_half [expr {$sca::rule(via1_size) / 2.0}]
set via_end [expr {$via_half + $sca::rule(via1_end)}]
set bar $sca::rule(via1_size)
set tap_breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set stack_half [expr {max($sca::rule(via2_size) / 2.0 + $sca::rule(met3_via2), $sca::rule(met3_width) / 2.0)}]

proc centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# A line of one via's breadth at height y from x = from to x = to
proc horizontal {layer from to y} {
    sca::rect $layer [expr {min($from, $to)}] [expr {$y - $::via_half}] \
        [expr {max($from, $to)}] [expr {$y + $::via_half}]
}

proc mirror {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
}

# Place an instance so that the point (px, any) of its cell lands at x = at
# and its box's lower edge at y; remember where, for its ports
proc put {primitive name px at y orientation} {
    lassign $::boxes($primitive) x0 y0 x1 y1
    if {$orientation in {h 180}} {
        set x [expr {$at - ($x1 - $px)}]
    } else {
        set x [expr {$at - ($px - $x0)}]
    }
    set x [sca::snap $x]
    set y [sca::snap $y]
    sca::place $primitive $name $x $y $orientation
    set ::placed($name) [list $primitive $x $y $orientation]
    return [sca::placed_rect $::boxes($primitive) $::boxes($primitive) $x $y $orientation]
}

proc pad {name port} {
    lassign $::placed($name) primitive x y orientation
    return [sca::placed_rect [dict get $::ports($primitive) $port] $::boxes($primitive) $x $y $orientation]
}

# The core: every primitive with its routing, x = 0 the axis
cellname rename (UNNAMED) $core_cell
load $core_cell

# Inverters in one row: the clock inverter's output on the axis, the output
# inverters mirrored, each input under the lane of its latch node. The lanes
# pass the reset switches outside their body line.
lassign [centre [dict get $ports(sca_regen) qa]] column_x
lassign [dict get $ports(sca_reset) vss] reset_x0 reset_y0 reset_x1
set lane_x [sca::snap_up [expr {max($column_x, $reset_x1 + $space + $via_half)}]]
lassign [centre [dict get $ports(sca_inverter) in]] in_x
lassign [centre [dict get $ports(sca_inverter) out]] out_x
set clock_box [put sca_inverter clock $out_x 0 0 0]
set a_box [put sca_inverter output_a $in_x $lane_x 0 0]
put sca_inverter output_b $in_x [expr {-$lane_x}] 0 h
if {[lindex $a_box 0] < [lindex $clock_box 2] + $row_gap} {
    error "output inverter at [lindex $a_box 0] overlaps the clock inverter up to [lindex $clock_box 2]"
}
set row_top [lindex $clock_box 3]

# Reset switches above, the regenerative stage above them, then the pair
set reset_box [put sca_reset reset 0 0 [expr {$row_top + $row_gap}] 0]
set regen_box [put sca_regen regen 0 0 [expr {[lindex $reset_box 3] + $row_gap}] 0]
set pair_box [put sca_ccpair pair 0 0 [expr {[lindex $regen_box 3] + $lane_gap}] 0]
if {abs([lindex $pair_box 0] + [lindex $pair_box 2]) > 1e-6} {
    error "the input pair's box [join $pair_box] is not centred on its middle"
}

# Tail: its drain over a bar that joins the pair's source columns
set s_left [pad pair s]
set s_right [mirror $s_left]
set bar_low [expr {[lindex $pair_box 3] + $space}]
set bar_high [expr {$bar_low + $bar}]
sca::rect metal1 [lindex $s_left 0] $bar_low [lindex $s_right 2] $bar_high
foreach column [list $s_left $s_right] {
    lassign $column x0 y0 x1 y1
    sca::rect metal1 $x0 $y1 $x1 $bar_high
}
set tail_box [put sca_tail tail 0 0 $bar_high 0]
lassign [pad tail d] x0 y0 x1 y1
sca::rect metal1 $x0 $bar_low $x1 $y0

# Supply trunks in metal3, beyond the pair, the tail and the drain lanes
lassign [pad pair da] da_x0 da_y0 da_x1 da_y1
set da_x [expr {($da_x0 + $da_x1) / 2.0}]

# sa and sb lanes outside the latch and the qa and qb lanes
set sa_lane [expr {min($da_x, [lindex $regen_box 0] - $space - $via_half, -$lane_x - $via_half - $space - $via_end)}]
set widest [expr {max([lindex $pair_box 2], [lindex $tail_box 2], -$sa_lane + $via_half)}]
set trunk_x [sca::snap_up [expr {$widest + $space + $via_end}]]

# Reset drains: two metal2 tracks across the stripes from the top, sa and
# sb on the first, qa and qb on the second, each from its stripe outward to
# its lane, so that mirrored nets cross mirrored stripes
set track_pitch [expr {2 * $via_end + $sca::rule(met2_space)}]
set stripe_top [lindex [pad reset sa] 3]
foreach k {0 1} {
    set track($k) [expr {$stripe_top - $via_end - $k * $track_pitch}]
}
if {$track(1) - $via_end < [lindex [pad reset sa] 1]} {
    error "the reset stripes are too short for two tracks"
}
lassign [centre [pad reset qa]] reset_qa_x
lassign [centre [pad reset qb]] reset_qb_x
if {$reset_qb_x >= 0 || $reset_qa_x <= 0 || $lane_x <= 0} {
    error "the reset switches' qa and qb and the latch's qa column are not on the sides that the lanes take"
}
proc track {stripe y to} {
    lassign [centre $stripe] x
    sca::via_m1_m2 $x $y 0
    sca::via_m1_m2 $to $y 0
    sca::rect metal2 [expr {min($x, $to) - $::via_end}] [expr {$y - $::via_half}] \
        [expr {max($x, $to) + $::via_end}] [expr {$y + $::via_half}]
}
track [pad reset sa] $track(0) $sa_lane
track [pad reset sb] $track(0) [expr {-$sa_lane}]
track [pad reset qa] $track(1) $lane_x
track [pad reset qb] $track(1) [expr {-$lane_x}]

# qa and qb lanes, both the same length, each with a step out from the
# latch's column at its foot
set lane_top [expr {max([lindex [pad regen qa] 1], [lindex [pad regen qb] 1]) + $bar}]
set lane_bottom [expr {[lindex [pad output_a in] 3] - $bar}]
foreach side {1 -1} {
    set x [expr {$side * $lane_x}]
    set column [expr {$side * $column_x}]
    sca::rect metal1 [expr {$x - $via_half}] $lane_bottom [expr {$x + $via_half}] $lane_top
    sca::rect metal1 [expr {min($x, $column) - $via_half}] [expr {$lane_top - $bar}] \
        [expr {max($x, $column) + $via_half}] $lane_top
}

# sa and sb lanes: the pair's drain columns down to the first track, with a
# step between the pair and the latch where the latch stands in the way, and
# a branch into the latch's source columns where both columns overlap
set step_y [expr {[lindex $regen_box 3] + $lane_gap / 2.0}]
lassign [pad regen sa] rx0 ry0 rx1 ry1
lassign [pad regen sb] qx0 qy0 qx1 qy1
set branch_low [expr {max($ry0, $qy0)}]
set branch_high [expr {min($ry1, $qy1)}]
if {$branch_high - $branch_low < $bar} {
    error "the latch's sa and sb columns overlap by [expr {$branch_high - $branch_low}] um, under a line"
}
set branch_y [expr {($branch_low + $branch_high) / 2.0}]
foreach side {1 -1} {
    set x [expr {$side * $da_x}]
    set lane [expr {$side * $sa_lane}]
    sca::rect metal1 [expr {$x - $via_half}] [expr {$step_y - $via_half}] [expr {$x + $via_half}] $da_y0
    sca::rect metal1 [expr {min($x, $lane) - $via_half}] [expr {$step_y - $via_half}] \
        [expr {max($x, $lane) + $via_half}] [expr {$step_y + $via_half}]
    sca::rect metal1 [expr {$lane - $via_half}] [expr {$track(0) - $via_half}] [expr {$lane + $via_half}] [expr {$step_y + $via_half}]
    set column [expr {$side * ($rx0 + $rx1) / 2.0}]
    horizontal metal1 $lane $column $branch_y
}

# Input routes: metal2 from each gate column outward at one height, where
# both columns stand, to the core's edge
set core_x [sca::snap_up [expr {max([lindex $a_box 2], [lindex $pair_box 2], $trunk_x + $stack_half)}]]
lassign [pad pair ga] gx0 gy0 gx1 gy1
lassign [pad pair gb] hx0 hy0 hx1 hy1
set input_low [expr {max($gy0, $hy0) + $via_end}]
set input_high [expr {min($gy1, $hy1) - $via_end}]
if {$input_high < $input_low} {
    error "the pair's ga and gb columns overlap too little for one via"
}
set input_y [sca::snap [expr {($input_low + $input_high) / 2.0}]]
set gate_x [expr {($gx0 + $gx1) / 2.0}]
foreach side {1 -1} {
    set x [expr {$side * $gate_x}]
    sca::via_m1_m2 $x $input_y
    horizontal metal2 $x [expr {-$side * $core_x}] $input_y
}

# vdd: the pair's and the latch's well taps by local interconnect out to the
# trunks, the tail's body line and the inverters' row along metal1
proc tap_stub {port x} {
    lassign $port x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set half [expr {$::sca::rule(li_width) / 2.0}]
    foreach side {1 -1} {
        set end [expr {$side > 0 ? $x1 - $::tap_breadth / 2.0 : $x0 + $::tap_breadth / 2.0}]
        set far [expr {$side * ($x + $half)}]
        sca::rect locali [expr {min($end, $far)}] [expr {$y - $half}] [expr {max($end, $far)}] [expr {$y + $half}]
        sca::via_li_m1 [expr {$side * $x}] $y
    }
    return $y
}
set pair_vdd_y [tap_stub [pad pair body] $trunk_x]
if {$input_y - $via_end - ($pair_vdd_y + $sca::rule(via2_size) / 2.0 + $sca::rule(via2_end)) < $sca::rule(met2_space)} {
    error "the input routes pass too near the pair's vdd stack"
}
set regen_vdd_y [tap_stub [pad regen vdd] $trunk_x]
set regen_vss_y [tap_stub [pad regen vss] $trunk_x]
lassign [pad tail vdd] x0 y0 x1 y1
set tail_vdd_y [expr {($y0 + $y1) / 2.0}]
sca::rect metal1 [expr {-$trunk_x - $via_half}] $y0 [expr {$trunk_x + $via_half}] $y1
lassign [pad output_b vdd] x0 y0 x1 y1
set row_vdd_y [expr {($y0 + $y1) / 2.0}]
set row_left [expr {min($x0, -$trunk_x - $via_half)}]
sca::rect metal1 $row_left $y0 [expr {-$row_left}] $y1
foreach side {1 -1} {
    set x [expr {$side * $trunk_x}]
    foreach y [list $pair_vdd_y $regen_vdd_y] {
        sca::via_m1_m3 $x $y
    }
    foreach y [list $tail_vdd_y $row_vdd_y] {
        sca::via_m1_m3 $x $y 0
    }
    sca::rect metal3 [expr {$x - $stack_half}] [expr {$row_vdd_y - $stack_half}] \
        [expr {$x + $stack_half}] [expr {$tail_vdd_y + $stack_half}]
}

# vss out to the core's edge: the latch's tap in metal2, the reset switches'
# body line in metal2 under the qa and qb lanes, the output inverters' body
# lines in metal1; the clock inverter's body line joins the reset switches'
lassign [pad reset vss] x0 y0 x1 y1
set reset_vss_y [expr {($y0 + $y1) / 2.0}]
foreach side {1 -1} {
    set x [expr {$side * $trunk_x}]
    sca::via_m1_m2 $x $regen_vss_y 0
    horizontal metal2 $x [expr {$side * $core_x}] $regen_vss_y
    set x [expr {$side * ($x1 - $via_end)}]
    sca::via_m1_m2 $x $reset_vss_y 0
    horizontal metal2 $x [expr {$side * $core_x}] $reset_vss_y
}
lassign [pad output_a vss] x0 y0 x1 y1
set row_vss_y [expr {($y0 + $y1) / 2.0}]
sca::rect metal1 $x0 $y0 $core_x $y1
lassign [pad output_b vss] x0 y0 x1 y1
sca::rect metal1 [expr {-$core_x}] $y0 $x1 $y1
lassign [pad clock vss] x0 y0 x1 y1
set stub_x [expr {($x1 - $x0) / 4.0}]
foreach x [list [expr {-$stub_x}] $stub_x] {
    sca::rect metal1 [expr {$x - $via_half}] $y1 [expr {$x + $via_half}] [lindex [pad reset vss] 1]
}

# clk: the clock inverter's input column copied on the other side of the
# axis and joined to both gate lines, so that the output inverters' inputs
# and the lanes see clk alike
lassign [pad clock in] x0 y0 x1 y1
sca::rect metal1 [expr {-$x1}] $y0 [expr {-$x0}] $y1
foreach y [list $y0 [expr {$y1 - $bar}]] {
    sca::rect metal1 0 $y [expr {-$x0}] [expr {$y + $bar}]
}

# clkb: the clock inverter's output up a metal3 spine on the axis to the
# reset switches' gate line, and on from the spine's middle up a metal4
# spine to the tail's gate. At the middle of the clock inverter's output
# stripe Magic wrote this stack's via1 without its cut, stacked or not, so
# the stack stands at the stripe's end.
set step [expr {$sca::rule(via1_size) / 2.0 + $sca::rule(via2_size) / 2.0 + $sca::rule(grid)}]
lassign [pad clock out] x0 y0 x1 y1
set clock_stack [sca::via_m1_m3 [expr {($x0 + $x1) / 2.0}] [expr {$y1 - $via_end}] 1 $step]
lassign [centre [pad reset g]] x y
set reset_stack [sca::via_m1_m3 $x $y 0 $step]
sca::rect metal3 [expr {-$stack_half}] [lindex $clock_stack 1] $stack_half [lindex $reset_stack 3]
lassign [centre $clock_stack] x low
lassign [centre $reset_stack] x high
set clkb_low [lindex [sca::via_m3_m4 0 [sca::snap [expr {($low + $high) / 2.0}]]] 1]
lassign [centre [pad tail g]] x y
set tail_stack [sca::via_m1_m3 $x $y 0 [expr {-$step}]]
set clkb_high [lindex [sca::via_m3_m4 $x [expr {$y + $step}]] 3]
sca::rect metal3 [expr {-$stack_half}] [lindex $tail_stack 1] $stack_half [expr {$y + $step}]
set spine_half [expr {$sca::rule(via3_size) / 2.0 + $sca::rule(met4_via3)}]
sca::rect metal4 [expr {-$spine_half}] $clkb_low $spine_half $clkb_high

# tail: the middle reset switch's drain up a metal3 spine on the axis,
# under clkb's, to the tail's drain
lassign [pad reset tail] x0 y0 x1 y1
set tail_low [lindex [sca::via_m1_m3 0 [expr {$y1 - $via_end}]] 1]
lassign [pad tail d] x0 y0 x1 y1
set tail_high [lindex [sca::via_m1_m3 0 [expr {$y0 + $via_end}]] 3]
if {$tail_low - [lindex $reset_stack 3] < $sca::rule(met3_space) ||
    [lindex $tail_stack 1] - $tail_high < $sca::rule(met3_space)} {
    error "the tail's metal3 spine from $tail_low to $tail_high comes too near clkb's stacks"
}
sca::rect metal3 [expr {-$stack_half}] $tail_low $stack_half $tail_high

# The pair's highest gate line is inb's, under the bar above it, and the
# tail's coupling to inb exceeds that to ina by about 0.07 fF, worth about
# +0.8 mV of offset once the tail swings from vss at each edge. A short bar
# under the pair, on the spine, couples the tail more to the latch's
# highest line, qb's, and takes most of that back.
set under_high [expr {[lindex $pair_box 1] - $space}]
sca::rect metal1 [expr {-$under_length / 2.0}] [expr {$under_high - $bar}] [expr {$under_length / 2.0}] $under_high
sca::via_m1_m3 0 [expr {$under_high - $bar / 2.0}] 0 [expr {-$step}]

# The comparator: the core in its ring, the inputs across the ring to the
# edges, vss into the ring
cellname create $cell
load $cell
lassign [sca::abutment_box $core_cell] cx0 cy0 cx1 cy1
if {abs($cx0 + $core_x) > 1e-6 || abs($cx1 - $core_x) > 1e-6} {
    error "the core reaches $cx0 to $cx1 beyond its edges at -$core_x and $core_x"
}
sca::place $core_cell core $cx0 $cy0 0
set ring [sca::ring $cx0 $cy0 $cx1 $cy1 p]
lassign [dict get $ring outer] rx0 ry0 rx1 ry1
set side_x [expr {$rx1 - $tap_breadth / 2.0}]

foreach side {1 -1} {
    set x [expr {$side * $side_x}]
    foreach y [list $regen_vss_y $reset_vss_y] {
        horizontal metal2 $x [expr {$side * $core_x}] $y
        sca::via_m1_m2 $x $y
        sca::via_li_m1 $x $y
    }
    horizontal metal1 $x [expr {$side * $core_x}] $row_vss_y
    sca::via_li_m1 $x $row_vss_y

    set edge [expr {$side * ($rx1 - $via_half)}]
    horizontal metal2 [expr {-$edge}] [expr {-$side * $core_x}] $input_y
    set pins([expr {$side > 0 ? "ina" : "inb"}]) [sca::via_m1_m2 [expr {-$edge}] $input_y]
}

# Ports on metal1
foreach name {ina inb} {
    sca::port $name {*}$pins($name)
}
proc core_pad {name port} {
    set rect [pad $name $port]
    sca::rect metal1 {*}$rect
    return $rect
}
sca::port clk {*}[core_pad clock in]
sca::port outp {*}[core_pad output_a out]
sca::port outn {*}[core_pad output_b out]
sca::port vdd {*}[core_pad tail vdd]
sca::port vss {*}[dict get $ring pad]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
