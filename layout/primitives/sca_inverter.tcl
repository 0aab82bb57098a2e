# sca_inverter: an inverter of one nfet unit and one pfet unit around their
# drains on out, with its own substrate tap and n-well tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_inverter.tcl

set n_width 0.5
set p_width 1.0
set finger_length 0.15

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib bank.tcl]
set cell sca_inverter

drc off
cellname rename (UNNAMED) $cell
load $cell

# The p bank below with vdd at the bottom, the n bank above with vss at the
# top, their drain stripes facing each other. The n strip keeps the
# n-diffusion spacing from the p bank's well and the implant spacing from
# its n-taps, which Magic would otherwise join by a sliver of implant; the n
# bank's taps keep the p-tap spacing from the well.
set p [sca::bank p $p_width $finger_length {out} -bus up -body vdd]
set well_top [lindex [dict get $p extent] 3]
set tap_top [lindex [dict get $p taps] 0 3]
set n_depth [dict get [sca::bank_plan n $n_width $finger_length 1] bus_depth]
set n_y [sca::snap_up [expr {max($well_top + $sca::rule(nwell_ndiff),
                                 $tap_top + 2 * $sca::rule(implant_diff) + $sca::rule(implant_space),
                                 $well_top + $sca::rule(nwell_ptap) + $n_depth)}]]
set n [sca::bank n $n_width $finger_length {out} -y $n_y -bus down -body vss]

# out: both drain stripes in one
lassign [lindex [dict get $p drains] 0] x0 y0 x1 y1
lassign [lindex [dict get $n drains] 0] nx0 ny0 nx1 ny1
sca::rect metal1 $x0 $y0 $x1 $ny1
set out_box [list $x0 $y0 $x1 $ny1]

# in: a column left of the taps joining both gate lines
set column $sca::rule(via1_size)
set in_x1 [expr {[lindex [dict get $p body] 0] - $sca::rule(met1_space)}]
set in_x0 [expr {$in_x1 - $column}]
lassign [dict get $p gate] gx0 p_low gx1 p_high
lassign [dict get $n gate] gx0 n_low gx1 n_high
sca::rect metal1 $in_x0 $p_low $gx0 $p_high
sca::rect metal1 $in_x0 $n_low $gx0 $n_high
sca::rect metal1 $in_x0 $p_low $in_x1 $n_high

# Ports on metal1
sca::port in $in_x0 $p_low $in_x1 $n_high
sca::port out {*}$out_box
sca::port vdd {*}[dict get $p body]
sca::port vss {*}[dict get $n body]

set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
sca::parts_report [file join $out $cell.junctions] $cell [list n $n p $p]
quit -noprompt
