# sca_regen: the comparator's regenerative stage, two cross-coupled
# inverters drawn as two matched pairs: two n strips with common source vss
# and two p strips with split sources sa and sb, gates on the other side's
# drain. In the rows AB and BA, A and B take turns as the near device, and
# the p rows put one end dummy on each of sa and sb.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_regen.tcl

set n_width 1.0
set n_length 0.15
set n_pattern {AB BA}
set p_width 3.0
set p_length 0.15
set p_pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
set cell sca_regen

drc off
cellname rename (UNNAMED) $cell
load $cell

# Both pairs share their taps' places, so that the qa and qb columns of the
# two stand in one line. Each pair has its buses between its two strips and
# its gate lines outside them. The p pair lies above, its lower gate lines
# facing the n pair's upper ones, with A's gate line nearer its strip where
# the n pair has B's. The cell's lowest line is then qa's and its highest
# qb's. Of the four choices of near devices this one left the comparator the
# least offset, since there the reset switches' gate lies below the cell and
# the input pair's tail above it.
set halfspan [expr {max([dict get [sca::pair_plan n $n_width $n_length $n_pattern common] halfspan],
                        [dict get [sca::pair_plan p $p_width $p_length $p_pattern split] halfspan])}]
set n [sca::pair n $n_width $n_length $n_pattern common \
    {da qa db qb ga qb gb qa s vss body vss} -halfspan $halfspan -first down -near A]
set p [sca::pair p $p_width $p_length $p_pattern split \
    {da qa db qb ga qb gb qa sa sa sb sb body vdd} \
    -y [lindex [dict get $n extent] 3] -first down -near A -halfspan $halfspan]

# qa and qb: each the n pair's column up to the p pair's
foreach net {qa qb} {
    lassign [lindex [dict get $n columns $net] 0] x0 y0 x1 y1
    lassign [lindex [dict get $p columns $net] 0] px0 py0 px1 py1
    if {abs($x0 - $px0) > 1e-6 || abs($x1 - $px1) > 1e-6} {
        error "the $net columns of the two pairs are not in one line"
    }
    sca::rect metal1 $x0 $y1 $x1 $py0
}

# Ports on metal1
sca::port qa {*}[lindex [dict get $n columns qa] 0]
sca::port qb {*}[lindex [dict get $n columns qb] 0]
sca::port sa {*}[lindex [dict get $p columns sa] 0]
sca::port sb {*}[lindex [dict get $p columns sb] 0]
sca::port vdd {*}[lindex [dict get $p lines vdd] 0]
sca::port vss {*}[lindex [dict get $n lines vss] 0]

set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
sca::parts_report [file join $out $cell.junctions] $cell [list n $n p $p]
quit -noprompt
